v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
L 4 -120 0 -100 0 {}
L 4 120 -60 100 -60 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 120 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=ib_lna dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ib_balun dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ib_mixer dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ib_lobuf dir=out}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {vdda} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {pd} -95 -7 0 0 0.2 0.2 {}
T {ib_lna} 95 -67 0 1 0.2 0.2 {}
T {ib_balun} 95 -27 0 1 0.2 0.2 {}
T {ib_mixer} 95 13 0 1 0.2 0.2 {}
T {ib_lobuf} 95 53 0 1 0.2 0.2 {}
