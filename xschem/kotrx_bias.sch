v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ib_lna}
C {opin.sym} -400 -40 0 0 {name=p5 lab=ib_balun}
C {opin.sym} -400 0 0 0 {name=p6 lab=ib_mixer}
C {opin.sym} -400 40 0 0 {name=p7 lab=ib_lobuf}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M7 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdda}
T {W/L 20, VSG 1.16 V at tt and 1.24 V at ss_cold} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {unit NMOS} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=rs}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=rs}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=rs}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 820 230 0 1 {name=l26 lab=rs}
C {lab_pin.sym} 780 200 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
T {four units, K = 4, gm(M1) near 1/R1} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R1 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l29 lab=rs}
C {lab_pin.sym} 200 430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l31 lab=vss}
T {6.0 kOhm at tt, 0.12 V at 20 uA} 240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l32 lab=ib_lna}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1220 0 0 1 {name=l35 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M9 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l36 lab=ib_balun}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1420 0 0 1 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M10 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l40 lab=ib_mixer}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1620 0 0 1 {name=l43 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l44 lab=ib_lobuf}
C {lab_pin.sym} 1820 -30 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1820 0 0 1 {name=l47 lab=vdda}
T {unit copies of M7, 20 uA each, no filter so ib_lna stays fast} 1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=pd_b}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l52 lab=pd_b}
C {lab_pin.sym} 20 830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 20 800 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l56 lab=pbias}
C {lab_pin.sym} 220 570 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 180 600 0 0 {name=l58 lab=pd_b}
C {lab_pin.sym} 220 600 0 1 {name=l59 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l60 lab=nbias}
C {lab_pin.sym} 420 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 420 800 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l64 lab=ib_lna}
C {lab_pin.sym} 1220 330 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 1220 300 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l68 lab=ib_balun}
C {lab_pin.sym} 1420 330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 1420 300 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l72 lab=ib_mixer}
C {lab_pin.sym} 1620 330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 1620 300 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l76 lab=ib_lobuf}
C {lab_pin.sym} 1820 330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 1820 300 0 1 {name=l79 lab=vss}
T {minimum switches, off in operation} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l80 lab=start}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 820 600 0 1 {name=l83 lab=vdda}
T {L=20 pull-up, 0.5 uA at tt} 800 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M21 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l84 lab=start}
C {lab_pin.sym} 820 830 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 820 800 0 1 {name=l87 lab=vss}
T {unit NMOS sense, trips near 3% of Iref} 700 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l88 lab=start}
C {lab_pin.sym} 1020 830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 1020 800 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l92 lab=pbias}
C {lab_pin.sym} 1220 830 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l94 lab=start}
C {lab_pin.sym} 1220 800 0 1 {name=l95 lab=vss}
T {injector, off once nbias is up} 1200 860 0 0 0.2 0.2 {}
