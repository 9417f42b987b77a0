v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -600 0 1 {name=p1 lab=vdda}
C {iopin.sym} -420 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -420 -200 0 0 {name=p3 lab=pd}
C {opin.sym} 2140 -150 0 0 {name=p4 lab=ib_lna}
C {opin.sym} 2440 -150 0 0 {name=p5 lab=ib_balun}
C {opin.sym} 2740 -150 0 0 {name=p6 lab=ib_mixer}
C {opin.sym} 3040 -150 0 0 {name=p7 lab=ib_lobuf}
N -420 -600 2920 -600 {}
N -420 400 2920 400 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -180 -300 -180 -330 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -180 -100 -180 -70 {}
N -180 -330 -180 -600 {}
N -180 -70 -180 400 {}
N -220 -300 -220 -100 {}
N -420 -200 -220 -200 {}
N -180 -270 -180 -130 {}
C {lab_wire.sym} -180 -200 1 0 {name=l1 lab=pd_b}

C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 1 {name=M6 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 -500 180 -530 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M7 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 -500 420 -530 {}
N 180 -530 180 -600 {}
N 420 -530 420 -600 {}
N 220 -500 380 -500 {}
N 420 -440 300 -440 {}
N 300 -440 300 -500 {}
T {W/L 20, VSG 1.16 V at tt and 1.24 V at ss_cold} 200 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 180 0 180 30 {}
N 180 30 180 400 {}
N 180 -470 180 -30 {}
C {lab_wire.sym} 180 -300 1 0 {name=l2 lab=nbias}
N 220 0 220 -60 {}
N 220 -60 180 -60 {}
N 220 0 220 70 {}
N 220 70 1100 70 {}
T {unit NMOS} 90 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 0 520 0 {}
C {lab_pin.sym} 520 0 0 1 {name=l3 lab=vss}
N 420 -470 420 -30 {}
N 380 0 380 70 {}
N 420 30 420 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 0 760 0 {}
C {lab_pin.sym} 760 0 0 1 {name=l4 lab=vss}
N 660 -30 660 -100 {}
N 620 0 620 70 {}
N 660 30 660 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 0 1000 0 {}
C {lab_pin.sym} 1000 0 0 1 {name=l5 lab=vss}
N 900 -30 900 -100 {}
N 860 0 860 70 {}
N 900 30 900 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 0 1240 0 {}
C {lab_pin.sym} 1240 0 0 1 {name=l6 lab=vss}
N 1140 -30 1140 -100 {}
N 1100 0 1100 70 {}
N 1140 30 1140 110 {}
N 420 -100 1420 -100 {}
C {lab_wire.sym} 1000 -100 0 0 {name=l7 lab=pbias}
N 420 110 1140 110 {}
C {lab_wire.sym} 500 110 0 0 {name=l8 lab=rs}
T {four units, K = 4, gm(M1) near 1/R1;
positive loop, T 0.60 to 0.68, needs no compensation} 440 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 780 190 0 0 {name=R1 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 190 0 0 {name=l9 lab=vss}
N 780 110 780 160 {}
N 780 220 780 400 {}
T {6.0 kOhm at tt, 0.12 V at 20 uA} 800 250 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 -500 720 -530 {}
N 720 -530 720 -600 {}
N 720 -470 720 -100 {}
C {lab_pin.sym} 680 -500 0 0 {name=l10 lab=pd_b}
T {minimum switch, off in operation} 740 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 -100 60 -70 {}
N 60 -70 60 400 {}
N 60 -130 60 -160 {}
N 60 -160 180 -160 {}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=pd}
T {minimum switch,
off in operation} 70 -60 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 1 {name=M23 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 0 1420 30 {}
N 1420 30 1420 400 {}
N 1420 -30 1420 -100 {}
N 1460 0 1460 -60 {}
N 1460 -60 1620 -60 {}
T {injector, off once nbias is up} 1300 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -300 1620 -330 {}
N 1620 -330 1620 -600 {}
C {lab_pin.sym} 1580 -300 0 0 {name=l12 lab=pd}
T {L=20 pull-up, 0.5 uA at tt} 1640 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M21 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 0 1620 30 {}
N 1620 30 1620 400 {}
N 1620 -270 1620 -30 {}
C {lab_wire.sym} 1620 -200 1 0 {name=l13 lab=start}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=nbias}
T {unit NMOS sense, trips near 3% of Iref} 1580 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1780 0 1780 30 {}
N 1780 30 1780 400 {}
N 1780 -30 1780 -150 {}
N 1780 -150 1620 -150 {}
C {lab_pin.sym} 1740 0 0 0 {name=l15 lab=pd}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M8 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 -300 2020 -330 {}
N 2020 -330 2020 -600 {}
C {lab_pin.sym} 1980 -300 0 0 {name=l16 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 0 2020 30 {}
N 2020 30 2020 400 {}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=pd}
N 2020 -270 2020 -30 {}
N 2020 -150 2140 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M9 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 2320 -300 2320 -330 {}
N 2320 -330 2320 -600 {}
C {lab_pin.sym} 2280 -300 0 0 {name=l18 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 0 2320 30 {}
N 2320 30 2320 400 {}
C {lab_pin.sym} 2280 0 0 0 {name=l19 lab=pd}
N 2320 -270 2320 -30 {}
N 2320 -150 2440 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M10 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 2620 -300 2620 -330 {}
N 2620 -330 2620 -600 {}
C {lab_pin.sym} 2580 -300 0 0 {name=l20 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 0 2620 30 {}
N 2620 30 2620 400 {}
C {lab_pin.sym} 2580 0 0 0 {name=l21 lab=pd}
N 2620 -270 2620 -30 {}
N 2620 -150 2740 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M11 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 2920 -300 2920 -330 {}
N 2920 -330 2920 -600 {}
C {lab_pin.sym} 2880 -300 0 0 {name=l22 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2920 0 2920 30 {}
N 2920 30 2920 400 {}
C {lab_pin.sym} 2880 0 0 0 {name=l23 lab=pd}
N 2920 -270 2920 -30 {}
N 2920 -150 3040 -150 {}
T {unit copies of M7, 20 uA each, no filter so ib_lna stays fast} 1940 -420 0 0 0.25 0.25 {}
T {minimum switches, off in operation} 1940 70 0 0 0.25 0.25 {}
