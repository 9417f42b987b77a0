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
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R3 W=2.85 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l9 lab=cascode}
C {lab_pin.sym} 0 -570 0 1 {name=l10 lab=cgate}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=vss}
T {damps the cascode gate above 5 GHz} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 W=17.2 L=17.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l12 lab=gate}
C {lab_pin.sym} 300 30 0 1 {name=l13 lab=source}
T {Cex, sets the effective wT with Ls} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C2 W=8.8 L=8.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l14 lab=tank}
C {lab_pin.sym} 300 -270 0 1 {name=l15 lab=vss}
T {resonates Ld with the balun input} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=R4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l16 lab=out}
C {lab_pin.sym} 300 -570 0 1 {name=l17 lab=tank}
C {lab_pin.sym} 280 -600 0 0 {name=l18 lab=vss}
T {loss for S22 above 5 GHz} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R2 W=0.69 L=9.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 600 -270 0 1 {name=l20 lab=cascode}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=vss}
T {cascode gate filter} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C3 W=22.22 L=22.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l22 lab=cascode}
C {lab_pin.sym} 900 -270 0 1 {name=l23 lab=vss}
T {RF ground for the cascode gate} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l24 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=vss}
T {replica, 1:90 by width for 2 mA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1 W=0.69 L=20.62 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po.sym} 1620 -630 0 0 {name=R4_1 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -660 0 1 {name=l16s1 lab=out}
C {lab_pin.sym} 1620 -600 0 1 {name=l17s1 lab=tank}
C {lab_pin.sym} 1600 -630 0 0 {name=l18s1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -480 0 0 {name=R4_2 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -510 0 1 {name=l16s2 lab=out}
C {lab_pin.sym} 1620 -450 0 1 {name=l17s2 lab=tank}
C {lab_pin.sym} 1600 -480 0 0 {name=l18s2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -330 0 0 {name=R4_3 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -360 0 1 {name=l16s3 lab=out}
C {lab_pin.sym} 1620 -300 0 1 {name=l17s3 lab=tank}
C {lab_pin.sym} 1600 -330 0 0 {name=l18s3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -180 0 0 {name=R4_4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -210 0 1 {name=l16s4 lab=out}
C {lab_pin.sym} 1620 -150 0 1 {name=l17s4 lab=tank}
C {lab_pin.sym} 1600 -180 0 0 {name=l18s4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -30 0 0 {name=R4_5 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -60 0 1 {name=l16s5 lab=out}
C {lab_pin.sym} 1620 0 0 1 {name=l17s5 lab=tank}
C {lab_pin.sym} 1600 -30 0 0 {name=l18s5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 120 0 0 {name=R4_6 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 90 0 1 {name=l16s6 lab=out}
C {lab_pin.sym} 1620 150 0 1 {name=l17s6 lab=tank}
C {lab_pin.sym} 1600 120 0 0 {name=l18s6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 270 0 0 {name=R4_7 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 240 0 1 {name=l16s7 lab=out}
C {lab_pin.sym} 1620 300 0 1 {name=l17s7 lab=tank}
C {lab_pin.sym} 1600 270 0 0 {name=l18s7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 420 0 0 {name=R4_8 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 390 0 1 {name=l16s8 lab=out}
C {lab_pin.sym} 1620 450 0 1 {name=l17s8 lab=tank}
C {lab_pin.sym} 1600 420 0 0 {name=l18s8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 570 0 0 {name=R4_9 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 540 0 1 {name=l16s9 lab=out}
C {lab_pin.sym} 1620 600 0 1 {name=l17s9 lab=tank}
C {lab_pin.sym} 1600 570 0 0 {name=l18s9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 720 0 0 {name=C3_1 W=22.22 L=22.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l22s1 lab=cascode}
C {lab_pin.sym} 1620 750 0 1 {name=l23s1 lab=vss}
