v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 40 100 40 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -40 100 -40 80 {}
L 4 120 0 100 0 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=gate dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=source dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=fast dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=ib dir=in}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {vdda} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 60 0 0 0.2 0.2 {hcenter=true}
T {gate} -95 -47 0 0 0.2 0.2 {}
T {source} -40 60 0 0 0.2 0.2 {hcenter=true}
T {out} 95 -7 0 1 0.2 0.2 {}
T {fast} -95 -7 0 0 0.2 0.2 {}
T {ib} -95 33 0 0 0.2 0.2 {}
