v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 1 {name=p1 lab=vdda}
C {iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 0 0 1 {name=p3 lab=gate}
C {iopin.sym} 800 160 0 0 {name=p4 lab=source}
C {opin.sym} 2340 -300 0 0 {name=p5 lab=out}
C {ipin.sym} -200 100 0 0 {name=p6 lab=fast}
C {ipin.sym} -200 200 0 0 {name=p7 lab=ib}
T {from Lg} -280 -40 0 0 0.25 0.25 {}
T {to Ls} 820 180 0 0 0.25 0.25 {}
T {to Ld and the balun} 2300 -340 0 0 0.25 0.25 {}
N -200 -600 380 -600 {}
N -200 400 2240 400 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=120 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 0 720 0 {}
C {lab_pin.sym} 720 0 0 1 {name=l1 lab=vss}
T {2 mA, 2 um fingers for low gate resistance} 640 40 0 0 0.25 0.25 {}
N -200 0 580 0 {}
N 620 30 620 160 {}
N 500 160 800 160 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2 L=0.15 W=120 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 -200 720 -200 {}
C {lab_pin.sym} 720 -200 0 1 {name=l2 lab=vss}
T {cascode} 640 -160 0 0 0.25 0.25 {}
N 620 -170 620 -30 {}
C {lab_wire.sym} 620 -100 1 0 {name=l3 lab=drain}
N 510 -200 580 -200 {}
C {lab_wire.sym} 560 -200 0 0 {name=l4 lab=cgate}

C {sky130_fd_pr/res_high_po.sym} 480 -200 3 0 {name=R3 W=2.85 L=0.6 model=res_high_po spiceprefix=X mult=1}
N 480 -180 480 -160 {}
C {lab_pin.sym} 480 -160 0 0 {name=l5 lab=vss}
T {damps the cascode gate
above 5 GHz} 420 -140 0 0 0.25 0.25 {}
N 40 -200 450 -200 {}
C {lab_wire.sym} 430 -200 0 0 {name=l6 lab=cascode}

C {sky130_fd_pr/res_high_po.sym} 380 -330 0 0 {name=R2 W=0.69 L=9.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -330 0 0 {name=l7 lab=vss}
T {cascode gate filter} 400 -400 0 0 0.25 0.25 {}
N 380 -600 380 -360 {}
N 380 -300 380 -200 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -130 0 0 {name=C3 W=22.22 L=22.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -130 0 0 {name=C3_1 W=22.22 L=22.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l9 lab=vss}
N 220 -200 220 -160 {}
N 40 -200 40 -160 {}
T {RF ground for the cascode gate,
two MIMs below the 30 um limit} -40 -280 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 W=17.2 L=17.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Cex, sets the effective wT with Ls} 420 180 0 0 0.25 0.25 {}
N 500 0 500 70 {}
N 500 130 500 160 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 100 120 100 {}
C {lab_pin.sym} 120 100 0 1 {name=l10 lab=vss}
T {bypasses R1 while fast is high} -160 215 0 0 0.25 0.25 {}
N -200 100 -20 100 {}
N 20 0 20 70 {}
N 20 130 20 200 {}

C {sky130_fd_pr/res_high_po.sym} 260 100 2 1 {name=R1 W=0.69 L=20.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 100 0 0 {name=l11 lab=vss}
T {gate bias, sets tau with Cdc} 280 140 0 0 0.25 0.25 {}
N 260 0 260 70 {}
N 260 130 260 200 {}

C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M3 L=0.15 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica, 1:90 by width for 2 mA} 470 300 0 0 0.25 0.25 {}
N -200 200 440 200 {}
N 400 200 400 260 {}
N 440 200 440 230 {}
N 440 260 440 290 {}
N 440 290 440 400 {}

C {sky130_fd_pr/res_high_po.sym} 800 -240 0 0 {name=R4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -240 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 -240 0 0 {name=R4_1 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -240 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -240 0 0 {name=R4_2 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -240 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 -240 0 0 {name=R4_3 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -240 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 -240 0 0 {name=R4_4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -240 0 0 {name=R4_5 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -240 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 -240 0 0 {name=R4_6 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -240 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1780 -240 0 0 {name=R4_7 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -240 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 -240 0 0 {name=R4_8 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -240 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 -240 0 0 {name=R4_9 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -240 0 0 {name=l29 lab=vss}
N 800 -300 800 -270 {}
N 940 -300 940 -270 {}
N 1080 -300 1080 -270 {}
N 1220 -300 1220 -270 {}
N 1360 -300 1360 -270 {}
N 1500 -300 1500 -270 {}
N 1640 -300 1640 -270 {}
N 1780 -300 1780 -270 {}
N 1920 -300 1920 -270 {}
N 2060 -300 2060 -270 {}
N 800 -210 800 -180 {}
N 940 -210 940 -180 {}
N 1080 -210 1080 -180 {}
N 1220 -210 1220 -180 {}
N 1360 -210 1360 -180 {}
N 1500 -210 1500 -180 {}
N 1640 -210 1640 -180 {}
N 1780 -210 1780 -180 {}
N 1920 -210 1920 -180 {}
N 2060 -210 2060 -180 {}
T {tank loss for S22 above 5 GHz, ten strips in parallel} 800 -380 0 0 0.25 0.25 {}
N 620 -300 2340 -300 {}
N 620 -230 620 -300 {}
N 800 -180 2240 -180 {}
C {lab_wire.sym} 2200 -180 0 0 {name=l30 lab=tank}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -150 0 0 {name=C2 W=8.8 L=8.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {resonates Ld with the balun input} 2260 -100 0 0 0.25 0.25 {}
N 2240 -120 2240 400 {}
