v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -800 0 1 {name=p6 lab=vdda}
C {iopin.sym} -300 400 0 1 {name=p7 lab=vss}
C {ipin.sym} 2140 -100 0 0 {name=p8 lab=lo_p}
C {ipin.sym} 2880 -100 0 1 {name=p9 lab=lo_n}
C {opin.sym} 2880 -200 0 0 {name=p10 lab=lop}
C {opin.sym} 2880 -240 0 0 {name=p11 lab=lon}
C {ipin.sym} -300 120 0 0 {name=p12 lab=ib}
N -300 -800 3510 -800 {}
N -300 400 2460 400 {}
T {bench LO, DC coupled} 2040 -60 0 0 0.25 0.25 {}
T {to the quad gates} 2760 -300 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 1 {name=MB0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 200 80 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MB1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 200 280 230 {}
N 80 230 80 400 {}
N 280 230 280 400 {}
N 120 200 240 200 {}
N -300 120 200 120 {}
N 200 120 200 200 {}
N 80 120 80 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 1 {name=MP0 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 280 -700 280 -730 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 -700 520 -730 {}
N 280 -730 280 -800 {}
N 520 -730 520 -800 {}
N 320 -700 480 -700 {}
N 280 -640 400 -640 {}
N 400 -640 400 -700 {}
N 280 -670 280 170 {}
C {lab_wire.sym} 280 -300 1 0 {name=l1 lab=pbias}
T {ib copied 1:2 into the replica} -60 280 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 200 0 1 {name=MR L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 200 520 230 {}
N 520 230 520 400 {}
N 520 -670 520 170 {}
C {lab_wire.sym} 520 -400 1 0 {name=l2 lab=rep_d}
T {quad replica: low VT like the quad,
11 uA/um, a little below the quad} 440 280 0 0 0.25 0.25 {}
N 420 -200 520 -200 {}
N 520 -200 720 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -140 0 0 {name=CR W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 420 -200 420 -170 {}
N 420 -110 420 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -140 0 0 {name=CR_1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 300 -200 420 -200 {}
N 300 -200 300 -170 {}
N 300 -110 300 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -380 0 0 {name=CR_2 W=30 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -380 0 0 {name=CR_3 W=30 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 380 -410 520 -410 {}
N 340 -350 460 -350 {}
C {lab_pin.sym} 340 -350 0 0 {name=l32 lab=vss}
T {dominant pole, 5.4 pF: the extracted
loop peaked 0.8 dB at ff_hot with 3.6 pF} 160 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -700 0 1 {name=MP2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 760 -700 760 -730 {}
N 760 -730 760 -800 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 0 {name=MI L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 -200 860 -200 {}
C {lab_pin.sym} 860 -200 0 1 {name=l3 lab=vss}
N 760 -670 760 -230 {}
C {lab_wire.sym} 760 -450 1 0 {name=l4 lab=ref_p}
T {loop amplifier, long
for less loop gain} 620 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MS L=0.15 W=48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 200 760 230 {}
N 760 230 760 400 {}
N 760 -170 760 170 {}
C {lab_wire.sym} 760 100 3 0 {name=l5 lab=en_s}
C {lab_pin.sym} 720 200 0 0 {name=l6 lab=ib}
T {off while ib is low; deep in triode at 80 % ib
at ss_cold, or ib leaks past the loop to the tail} 640 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -700 0 0 {name=MPR L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1000 -700 1000 -730 {}
N 1000 -730 1000 -800 {}
N 800 -700 960 -700 {}
N 760 -640 880 -640 {}
N 880 -640 880 -700 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RT W=0.35 L=28.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 100 0 0 {name=l7 lab=vss}
N 1000 -670 1000 70 {}
N 1000 130 1000 400 {}
C {lab_wire.sym} 1000 -300 1 0 {name=l8 lab=rep_g}
N 1000 0 560 0 {}
N 560 0 560 200 {}
T {VGS/R, about 20 uA} 1020 160 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MP3 L=0.5 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 -700 1220 -730 {}
N 1220 -730 1220 -800 {}
C {lab_pin.sym} 1180 -700 0 0 {name=l9 lab=ref_p}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 1 {name=MN0 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 200 1220 230 {}
N 1220 230 1220 400 {}
N 1220 -670 1220 170 {}
C {lab_wire.sym} 1220 -300 1 0 {name=l10 lab=tail_g}
N 1220 140 1300 140 {}
N 1300 140 1300 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 200 0 0 {name=MT L=0.3 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
N 2460 200 2460 230 {}
N 2460 230 2460 400 {}
N 1260 200 2420 200 {}
T {two MPR into MN0, one finger of MT: 1.3 mA} 2500 250 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2320 -100 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 1 {name=M2 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
N 2340 -100 2460 -100 {}
N 2580 -100 2460 -100 {}
C {lab_wire.sym} 2460 -100 0 0 {name=l11 lab=vss}
N 2140 -100 2300 -100 {}
N 2620 -100 2880 -100 {}
N 2340 -70 2340 -20 {}
N 2340 -20 2580 -20 {}
N 2580 -70 2580 -20 {}
N 2460 170 2460 -20 {}
C {lab_wire.sym} 2460 60 1 0 {name=l12 lab=tail}
T {switches fully at 0.4 V pk diff} 2320 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2340 -300 0 0 {name=RL1 W=2.85 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -300 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2580 -300 0 1 {name=RL2 W=2.85 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -300 0 1 {name=l14 lab=vss}
N 2340 -270 2340 -130 {}
N 2580 -270 2580 -130 {}
N 2340 -240 2880 -240 {}
N 2580 -200 2880 -200 {}
T {0.49 to 0.56 V pk diff at the quad} 2380 -360 0 0 0.25 0.25 {}
N 2340 -330 2340 -400 {}
N 2580 -330 2580 -400 {}
N 1410 -400 3510 -400 {}
C {lab_wire.sym} 2460 -400 0 0 {name=l15 lab=top}
C {sky130_fd_pr/res_high_po.sym} 1410 -520 0 0 {name=RSH W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1390 -520 0 0 {name=l16 lab=vss}
N 1410 -800 1410 -550 {}
N 1410 -490 1410 -400 {}
C {sky130_fd_pr/res_high_po.sym} 1550 -520 0 0 {name=RSH_1 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1530 -520 0 0 {name=l17 lab=vss}
N 1550 -800 1550 -550 {}
N 1550 -490 1550 -400 {}
C {sky130_fd_pr/res_high_po.sym} 1690 -520 0 0 {name=RSH_2 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1670 -520 0 0 {name=l18 lab=vss}
N 1690 -800 1690 -550 {}
N 1690 -490 1690 -400 {}
C {sky130_fd_pr/res_high_po.sym} 1830 -520 0 0 {name=RSH_3 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1810 -520 0 0 {name=l19 lab=vss}
N 1830 -800 1830 -550 {}
N 1830 -490 1830 -400 {}
C {sky130_fd_pr/res_high_po.sym} 1970 -520 0 0 {name=RSH_4 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1950 -520 0 0 {name=l20 lab=vss}
N 1970 -800 1970 -550 {}
N 1970 -490 1970 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2110 -520 0 0 {name=RSH_5 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2090 -520 0 0 {name=l21 lab=vss}
N 2110 -800 2110 -550 {}
N 2110 -490 2110 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2250 -520 0 0 {name=RSH_6 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2230 -520 0 0 {name=l22 lab=vss}
N 2250 -800 2250 -550 {}
N 2250 -490 2250 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2390 -520 0 0 {name=RSH_7 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2370 -520 0 0 {name=l23 lab=vss}
N 2390 -800 2390 -550 {}
N 2390 -490 2390 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2530 -520 0 0 {name=RSH_8 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2510 -520 0 0 {name=l24 lab=vss}
N 2530 -800 2530 -550 {}
N 2530 -490 2530 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2670 -520 0 0 {name=RSH_9 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2650 -520 0 0 {name=l25 lab=vss}
N 2670 -800 2670 -550 {}
N 2670 -490 2670 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2810 -520 0 0 {name=RSH_10 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2790 -520 0 0 {name=l26 lab=vss}
N 2810 -800 2810 -550 {}
N 2810 -490 2810 -400 {}
C {sky130_fd_pr/res_high_po.sym} 2950 -520 0 0 {name=RSH_11 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2930 -520 0 0 {name=l27 lab=vss}
N 2950 -800 2950 -550 {}
N 2950 -490 2950 -400 {}
C {sky130_fd_pr/res_high_po.sym} 3090 -520 0 0 {name=RSH_12 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3070 -520 0 0 {name=l28 lab=vss}
N 3090 -800 3090 -550 {}
N 3090 -490 3090 -400 {}
C {sky130_fd_pr/res_high_po.sym} 3230 -520 0 0 {name=RSH_13 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3210 -520 0 0 {name=l29 lab=vss}
N 3230 -800 3230 -550 {}
N 3230 -490 3230 -400 {}
C {sky130_fd_pr/res_high_po.sym} 3370 -520 0 0 {name=RSH_14 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3350 -520 0 0 {name=l30 lab=vss}
N 3370 -800 3370 -550 {}
N 3370 -490 3370 -400 {}
C {sky130_fd_pr/res_high_po.sym} 3510 -520 0 0 {name=RSH_15 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3490 -520 0 0 {name=l31 lab=vss}
N 3510 -800 3510 -550 {}
N 3510 -490 3510 -400 {}
T {6.3 ohm in 16 strips, reads the pair current} 1410 -610 0 0 0.25 0.25 {}

C {ipin.sym} -300 -400 0 0 {name=p13 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MPDP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -80 -500 -80 -530 {}
N -80 -530 -80 -800 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -80 -300 -80 -270 {}
N -80 -270 -80 400 {}
N -80 -470 -80 -330 {}
N -120 -500 -120 -300 {}
N -300 -400 -120 -400 {}
C {lab_wire.sym} -80 -400 1 0 {name=l50 lab=pd_b}
T {pd inverted for the pull-ups} -240 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -550 0 0 {name=MUB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 200 -550 200 -580 {}
N 200 -580 200 -800 {}
N 200 -520 200 -500 {}
N 200 -500 280 -500 {}
C {lab_pin.sym} 160 -550 0 0 {name=l51 lab=pd_b}
C {sky130_fd_pr/pfet_01v8.sym} 660 -580 0 0 {name=MUR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 680 -580 680 -610 {}
N 680 -610 680 -800 {}
N 680 -550 680 -500 {}
N 680 -500 760 -500 {}
C {lab_pin.sym} 640 -580 0 0 {name=l52 lab=pd_b}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MDT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 0 1140 30 {}
N 1140 30 1140 400 {}
N 1140 -30 1140 -60 {}
N 1140 -60 1220 -60 {}
C {lab_pin.sym} 1100 0 0 0 {name=l53 lab=pd}
T {asleep, mirror gates to their off rails at once} 560 -880 0 0 0.25 0.25 {}
