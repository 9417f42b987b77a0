* Lumped off-core coil, Q = 5 at 2.44 GHz
.subckt kotrx_coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/5}
.ends kotrx_coil
