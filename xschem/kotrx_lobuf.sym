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
L 4 100 -80 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 140 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lo_p dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=lo_n dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=lop dir=out}
B 5 117.5 17.5 122.5 22.5 {name=lon dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=ib dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=in}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {vdda} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {lo_p} -95 -47 0 0 0.2 0.2 {}
T {lo_n} -95 -7 0 0 0.2 0.2 {}
T {lop} 95 -27 0 1 0.2 0.2 {}
T {lon} 95 13 0 1 0.2 0.2 {}
T {ib} -95 33 0 0 0.2 0.2 {}
T {pd} -95 73 0 0 0.2 0.2 {}
