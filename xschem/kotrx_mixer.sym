v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 180 0 160 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=rfp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rfn dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=lop dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=lon dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=ifp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ifn dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=if_en dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=ib dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=pd dir=in}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -140 0 0 0.2 0.2 {}
T {vdda} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 140 0 0 0.2 0.2 {hcenter=true}
T {rfp} -95 -107 0 0 0.2 0.2 {}
T {rfn} -95 -67 0 0 0.2 0.2 {}
T {lop} -95 -27 0 0 0.2 0.2 {}
T {lon} -95 13 0 0 0.2 0.2 {}
T {ifp} 95 -27 0 1 0.2 0.2 {}
T {ifn} 95 13 0 1 0.2 0.2 {}
T {if_en} -95 53 0 0 0.2 0.2 {}
T {ib} -95 93 0 0 0.2 0.2 {}
T {pd} -95 133 0 0 0.2 0.2 {}
