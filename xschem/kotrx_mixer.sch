v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=rfp}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=rfn}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=lop}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=lon}
C {opin.sym} -400 -160 0 0 {name=p12 lab=ifp}
C {opin.sym} -400 -120 0 0 {name=p13 lab=ifn}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=if_en}
C {ipin.sym} -400 -40 0 0 {name=p15 lab=ib}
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
T {VGS reference at 20 uA} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CR W=26 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RB W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l39 lab=rep_g}
C {lab_pin.sym} 1000 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=vss}
T {VGS/R, about 27 uA} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP3 L=0.5 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l42 lab=tail_g}
C {lab_pin.sym} 1180 -300 0 0 {name=l43 lab=ref_p}
C {lab_pin.sym} 1220 -330 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 1220 -300 0 1 {name=l45 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=tail_g}
C {lab_pin.sym} 1180 0 0 0 {name=l47 lab=tail_g}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MP4 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l50 lab=rf_b}
C {lab_pin.sym} 1380 -600 0 0 {name=l51 lab=ref_p}
C {lab_pin.sym} 1420 -630 0 1 {name=l52 lab=vdda}
C {lab_pin.sym} 1420 -600 0 1 {name=l53 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MG L=0.25 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l54 lab=rf_b}
C {lab_pin.sym} 1380 -300 0 0 {name=l55 lab=rf_b}
C {lab_pin.sym} 1420 -270 0 1 {name=l56 lab=rep_s}
C {lab_pin.sym} 1420 -300 0 1 {name=l57 lab=vss}
T {M1 replica, same density} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=RG W=0.35 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l58 lab=rep_s}
C {lab_pin.sym} 1400 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1380 -100 0 0 {name=l60 lab=vss}
T {tail VDS about 0.25 V} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CCP W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l61 lab=rfp}
C {lab_pin.sym} 1400 -170 0 1 {name=l62 lab=gp}
T {0.5 pF, 4.5 ns with RBP and the source} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=CCN W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l63 lab=rfn}
C {lab_pin.sym} 1600 -170 0 1 {name=l64 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=RBP W=0.69 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 70 0 1 {name=l65 lab=rf_b}
C {lab_pin.sym} 1400 130 0 1 {name=l66 lab=gp}
C {lab_pin.sym} 1380 100 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=RBN W=0.69 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 70 0 1 {name=l68 lab=rf_b}
C {lab_pin.sym} 1600 130 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 1580 100 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M1 L=0.25 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l71 lab=cs_p}
C {lab_pin.sym} 1780 0 0 0 {name=l72 lab=gp}
C {lab_pin.sym} 1820 30 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 1820 0 0 1 {name=l74 lab=vss}
T {gm/Id about 10 at 0.5 mA} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M2 L=0.25 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l75 lab=cs_n}
C {lab_pin.sym} 1980 0 0 0 {name=l76 lab=gn}
C {lab_pin.sym} 2020 30 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 2020 0 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RS1 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l79 lab=sp}
C {lab_pin.sym} 1800 230 0 1 {name=l80 lab=tail}
C {lab_pin.sym} 1780 200 0 0 {name=l81 lab=vss}
T {40 ohm, IIP3 against gain} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RS2 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l82 lab=sn}
C {lab_pin.sym} 2000 230 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1980 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MT L=0.5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 1880 400 0 0 {name=l86 lab=tail_g}
C {lab_pin.sym} 1920 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l88 lab=vss}
T {1 mA, 20 x MN0} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Q1 L=0.15 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l89 lab=ifn}
C {lab_pin.sym} 1780 -300 0 0 {name=l90 lab=lop}
C {lab_pin.sym} 1820 -270 0 1 {name=l91 lab=cs_p}
C {lab_pin.sym} 1820 -300 0 1 {name=l92 lab=vss}
T {W 40 keeps the common source up} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=Q2 L=0.15 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l93 lab=ifp}
C {lab_pin.sym} 1980 -300 0 0 {name=l94 lab=lon}
C {lab_pin.sym} 2020 -270 0 1 {name=l95 lab=cs_p}
C {lab_pin.sym} 2020 -300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=Q3 L=0.15 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l97 lab=ifn}
C {lab_pin.sym} 2180 -300 0 0 {name=l98 lab=lon}
C {lab_pin.sym} 2220 -270 0 1 {name=l99 lab=cs_n}
C {lab_pin.sym} 2220 -300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=Q4 L=0.15 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l101 lab=ifp}
C {lab_pin.sym} 2380 -300 0 0 {name=l102 lab=lop}
C {lab_pin.sym} 2420 -270 0 1 {name=l103 lab=cs_n}
C {lab_pin.sym} 2420 -300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -650 0 0 {name=RL1 W=1.41 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -680 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 1900 -620 0 1 {name=l106 lab=ifp}
C {lab_pin.sym} 1880 -650 0 0 {name=l107 lab=vss}
T {1.25 kohm, 0.65 V drop} 1940 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -650 0 0 {name=RL2 W=1.41 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -680 0 1 {name=l108 lab=vdda}
C {lab_pin.sym} 2300 -620 0 1 {name=l109 lab=ifn}
C {lab_pin.sym} 2280 -650 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -500 0 0 {name=CIF1 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 -530 0 1 {name=l111 lab=ifp}
C {lab_pin.sym} 2600 -470 0 1 {name=l112 lab=vss}
T {IF pole 83 MHz with the load} 2640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -500 0 0 {name=CIF2 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -530 0 1 {name=l113 lab=ifn}
C {lab_pin.sym} 2800 -470 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l115 lab=if_enb}
C {lab_pin.sym} 2580 -100 0 0 {name=l116 lab=if_en}
C {lab_pin.sym} 2620 -130 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 2620 -100 0 1 {name=l118 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l119 lab=if_enb}
C {lab_pin.sym} 2580 150 0 0 {name=l120 lab=if_en}
C {lab_pin.sym} 2620 180 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2620 150 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MNC L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 120 0 1 {name=l123 lab=ifp}
C {lab_pin.sym} 2880 150 0 0 {name=l124 lab=if_enb}
C {lab_pin.sym} 2920 180 0 1 {name=l125 lab=ifn}
C {lab_pin.sym} 2920 150 0 1 {name=l126 lab=vss}
T {closed while if_en is low} 2940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -100 0 0 {name=MPC L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -70 0 1 {name=l127 lab=ifp}
C {lab_pin.sym} 2880 -100 0 0 {name=l128 lab=if_en}
C {lab_pin.sym} 2920 -130 0 1 {name=l129 lab=ifn}
C {lab_pin.sym} 2920 -100 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 3320 -680 0 0 {name=RS1_1 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -710 0 1 {name=l79s1 lab=sp}
C {lab_pin.sym} 3320 -650 0 1 {name=l80s1 lab=tail}
C {lab_pin.sym} 3300 -680 0 0 {name=l81s1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3320 -530 0 0 {name=RS1_2 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -560 0 1 {name=l79s2 lab=sp}
C {lab_pin.sym} 3320 -500 0 1 {name=l80s2 lab=tail}
C {lab_pin.sym} 3300 -530 0 0 {name=l81s2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3320 -380 0 0 {name=RS2_1 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -410 0 1 {name=l82s1 lab=sn}
C {lab_pin.sym} 3320 -350 0 1 {name=l83s1 lab=tail}
C {lab_pin.sym} 3300 -380 0 0 {name=l84s1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3320 -230 0 0 {name=RS2_2 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -260 0 1 {name=l82s2 lab=sn}
C {lab_pin.sym} 3320 -200 0 1 {name=l83s2 lab=tail}
C {lab_pin.sym} 3300 -230 0 0 {name=l84s2 lab=vss}
