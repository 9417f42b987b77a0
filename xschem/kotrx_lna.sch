v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=120 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 mA, 2 um fingers for low gate resistance} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=120 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=cgate}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=drain}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {cascode} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R3 W=4 L=1.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l9 lab=cascode}
C {lab_pin.sym} 0 -570 0 1 {name=l10 lab=cgate}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=vss}
T {damps the cascode gate above 5 GHz} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 W=18.52 L=18.52 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l12 lab=gate}
C {lab_pin.sym} 300 30 0 1 {name=l13 lab=source}
T {Cex, sets the effective wT with Ls} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C2 W=16.09 L=16.09 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l14 lab=tank}
C {lab_pin.sym} 300 -270 0 1 {name=l15 lab=vss}
T {resonates Ld with the balun input} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=R4 W=60 L=0.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l16 lab=out}
C {lab_pin.sym} 300 -570 0 1 {name=l17 lab=tank}
C {lab_pin.sym} 280 -600 0 0 {name=l18 lab=vss}
T {loss for S22 above 5 GHz} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R2 W=1 L=14.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 600 -270 0 1 {name=l20 lab=cascode}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=vss}
T {cascode gate filter} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C3 W=31.43 L=31.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l22 lab=cascode}
C {lab_pin.sym} 900 -270 0 1 {name=l23 lab=vss}
T {RF ground for the cascode gate} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l24 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=vss}
T {replica, 1:90 by width for 2 mA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1 W=1 L=30.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l28 lab=ib}
C {lab_pin.sym} 900 30 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=vss}
T {gate bias, sets tau with Cdc} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 lab=gate}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=fast}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=ib}
C {lab_pin.sym} 1220 0 0 1 {name=l34 lab=vss}
T {bypasses R1 while fast is high} 1240 40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=source}
C {opin.sym} -400 -40 0 0 {name=p5 lab=out}
C {ipin.sym} -400 0 0 0 {name=p6 lab=fast}
C {ipin.sym} -400 40 0 0 {name=p7 lab=ib}
