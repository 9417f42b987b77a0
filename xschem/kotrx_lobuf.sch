v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=lo_p}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=lo_n}
C {opin.sym} -400 -240 0 0 {name=p10 lab=lop}
C {opin.sym} -400 -200 0 0 {name=p11 lab=lon}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l13 lab=rep_d}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 420 -330 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=rep_d}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=rep_g}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {quad replica at 20 uA} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CR W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 1 {name=l21 lab=rep_d}
C {lab_pin.sym} 400 280 0 1 {name=l22 lab=vss}
T {loop compensation} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MI L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=ref_p}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=rep_d}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=en_s}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MS L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l27 lab=en_s}
C {lab_pin.sym} 580 250 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 620 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l30 lab=vss}
T {off while ib is low, wide so that its drop leaves the loop headroom at ss_cold} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=ref_p}
C {lab_pin.sym} 780 -300 0 0 {name=l32 lab=ref_p}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 820 -300 0 1 {name=l34 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPR L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=rep_g}
C {lab_pin.sym} 980 -300 0 0 {name=l36 lab=ref_p}
C {lab_pin.sym} 1020 -330 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1020 -300 0 1 {name=l38 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RT W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l39 lab=rep_g}
C {lab_pin.sym} 1000 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=vss}
T {VGS/R, about 27 uA} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP3 L=0.5 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l42 lab=tail_g}
C {lab_pin.sym} 1180 -300 0 0 {name=l43 lab=ref_p}
C {lab_pin.sym} 1220 -330 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 1220 -300 0 1 {name=l45 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN0 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=tail_g}
C {lab_pin.sym} 1180 0 0 0 {name=l47 lab=tail_g}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MT L=0.3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l51 lab=tail_g}
C {lab_pin.sym} 1220 330 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l53 lab=vss}
T {30 x MN0, 1.5 mA} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l54 lab=lon}
C {lab_pin.sym} 1380 -100 0 0 {name=l55 lab=lo_p}
C {lab_pin.sym} 1420 -70 0 1 {name=l56 lab=tail}
C {lab_pin.sym} 1420 -100 0 1 {name=l57 lab=vss}
T {switches fully at 0.4 V pk diff} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M2 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l58 lab=lop}
C {lab_pin.sym} 1580 -100 0 0 {name=l59 lab=lo_n}
C {lab_pin.sym} 1620 -70 0 1 {name=l60 lab=tail}
C {lab_pin.sym} 1620 -100 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RL1 W=2.85 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l62 lab=top}
C {lab_pin.sym} 1400 -370 0 1 {name=l63 lab=lon}
C {lab_pin.sym} 1380 -400 0 0 {name=l64 lab=vss}
T {0.37 to 0.41 V pk diff at the quad} 1440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=RL2 W=2.85 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -430 0 1 {name=l65 lab=top}
C {lab_pin.sym} 1600 -370 0 1 {name=l66 lab=lop}
C {lab_pin.sym} 1580 -400 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -700 0 0 {name=RSH W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -730 0 1 {name=l68 lab=vdda}
C {lab_pin.sym} 1500 -670 0 1 {name=l69 lab=top}
C {lab_pin.sym} 1480 -700 0 0 {name=l70 lab=vss}
T {6.3 ohm in 16 strips, reads the pair current} 1540 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 -730 0 0 {name=RSH_1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -760 0 1 {name=l68s1 lab=vdda}
C {lab_pin.sym} 2020 -700 0 1 {name=l69s1 lab=top}
C {lab_pin.sym} 2000 -730 0 0 {name=l70s1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 -580 0 0 {name=RSH_2 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -610 0 1 {name=l68s2 lab=vdda}
C {lab_pin.sym} 2020 -550 0 1 {name=l69s2 lab=top}
C {lab_pin.sym} 2000 -580 0 0 {name=l70s2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 -430 0 0 {name=RSH_3 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -460 0 1 {name=l68s3 lab=vdda}
C {lab_pin.sym} 2020 -400 0 1 {name=l69s3 lab=top}
C {lab_pin.sym} 2000 -430 0 0 {name=l70s3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 -280 0 0 {name=RSH_4 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -310 0 1 {name=l68s4 lab=vdda}
C {lab_pin.sym} 2020 -250 0 1 {name=l69s4 lab=top}
C {lab_pin.sym} 2000 -280 0 0 {name=l70s4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 -130 0 0 {name=RSH_5 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -160 0 1 {name=l68s5 lab=vdda}
C {lab_pin.sym} 2020 -100 0 1 {name=l69s5 lab=top}
C {lab_pin.sym} 2000 -130 0 0 {name=l70s5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 20 0 0 {name=RSH_6 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -10 0 1 {name=l68s6 lab=vdda}
C {lab_pin.sym} 2020 50 0 1 {name=l69s6 lab=top}
C {lab_pin.sym} 2000 20 0 0 {name=l70s6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 170 0 0 {name=RSH_7 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 140 0 1 {name=l68s7 lab=vdda}
C {lab_pin.sym} 2020 200 0 1 {name=l69s7 lab=top}
C {lab_pin.sym} 2000 170 0 0 {name=l70s7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -730 0 0 {name=RSH_8 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -760 0 1 {name=l68s8 lab=vdda}
C {lab_pin.sym} 2320 -700 0 1 {name=l69s8 lab=top}
C {lab_pin.sym} 2300 -730 0 0 {name=l70s8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -580 0 0 {name=RSH_9 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -610 0 1 {name=l68s9 lab=vdda}
C {lab_pin.sym} 2320 -550 0 1 {name=l69s9 lab=top}
C {lab_pin.sym} 2300 -580 0 0 {name=l70s9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -430 0 0 {name=RSH_10 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -460 0 1 {name=l68s10 lab=vdda}
C {lab_pin.sym} 2320 -400 0 1 {name=l69s10 lab=top}
C {lab_pin.sym} 2300 -430 0 0 {name=l70s10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -280 0 0 {name=RSH_11 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -310 0 1 {name=l68s11 lab=vdda}
C {lab_pin.sym} 2320 -250 0 1 {name=l69s11 lab=top}
C {lab_pin.sym} 2300 -280 0 0 {name=l70s11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -130 0 0 {name=RSH_12 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -160 0 1 {name=l68s12 lab=vdda}
C {lab_pin.sym} 2320 -100 0 1 {name=l69s12 lab=top}
C {lab_pin.sym} 2300 -130 0 0 {name=l70s12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 20 0 0 {name=RSH_13 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -10 0 1 {name=l68s13 lab=vdda}
C {lab_pin.sym} 2320 50 0 1 {name=l69s13 lab=top}
C {lab_pin.sym} 2300 20 0 0 {name=l70s13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 170 0 0 {name=RSH_14 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 140 0 1 {name=l68s14 lab=vdda}
C {lab_pin.sym} 2320 200 0 1 {name=l69s14 lab=top}
C {lab_pin.sym} 2300 170 0 0 {name=l70s14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 320 0 0 {name=RSH_15 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 290 0 1 {name=l68s15 lab=vdda}
C {lab_pin.sym} 2320 350 0 1 {name=l69s15 lab=top}
C {lab_pin.sym} 2300 320 0 0 {name=l70s15 lab=vss}
