v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 1 {name=p6 lab=vdda}
C {iopin.sym} -300 300 0 1 {name=p7 lab=vss}
C {ipin.sym} 1560 -390 0 0 {name=p8 lab=rfp}
C {ipin.sym} 3240 -390 0 1 {name=p9 lab=rfn}
C {ipin.sym} 1840 -480 0 0 {name=p10 lab=lop}
C {ipin.sym} 1840 -520 0 0 {name=p11 lab=lon}
C {opin.sym} 3740 -780 0 0 {name=p12 lab=ifp}
C {opin.sym} 3520 -660 0 0 {name=p13 lab=ifn}
C {ipin.sym} 3800 -100 0 0 {name=p14 lab=if_en}
C {ipin.sym} -300 20 0 0 {name=p15 lab=ib}
T {from the balun} 1440 -440 0 0 0.25 0.25 {}
T {from the balun} 3180 -440 0 0 0.25 0.25 {}
T {from the LO buffer} 1740 -570 0 0 0.25 0.25 {}
N -300 -1000 3900 -1000 {}
N -300 300 3900 300 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=MB0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 100 80 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MB1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 100 280 130 {}
N 80 130 80 300 {}
N 280 130 280 300 {}
N 120 100 240 100 {}
N -300 20 200 20 {}
N 200 20 200 100 {}
N 80 20 80 70 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 1 {name=MP0 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 280 -900 280 -930 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -900 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 -900 520 -930 {}
N 280 -930 280 -1000 {}
N 520 -930 520 -1000 {}
N 320 -900 480 -900 {}
N 280 -840 400 -840 {}
N 400 -840 400 -900 {}
N 280 -870 280 70 {}
C {lab_wire.sym} 280 -500 1 0 {name=l1 lab=pbias}
T {ib copied 1:2 into the replica} -60 180 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 1 {name=MR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 100 520 130 {}
N 520 130 520 300 {}
N 520 -870 520 70 {}
C {lab_wire.sym} 520 -600 1 0 {name=l2 lab=rep_d}
T {VGS reference at 10 uA} 440 180 0 0 0.25 0.25 {}
N 420 -400 520 -400 {}
N 520 -400 720 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -340 0 0 {name=CR W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 420 -400 420 -370 {}
N 420 -310 420 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -340 0 0 {name=CR_1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 300 -400 420 -400 {}
N 300 -400 300 -370 {}
N 300 -310 300 300 {}
T {dominant pole, 3.6 pF:
70 deg of margin at ff_hot} 160 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -900 0 1 {name=MP2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 760 -900 760 -930 {}
N 760 -930 760 -1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -400 0 0 {name=MI L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 1 {name=l3 lab=vss}
N 760 -870 760 -430 {}
C {lab_wire.sym} 760 -650 1 0 {name=l4 lab=ref_p}
T {loop amplifier, long
for less loop gain} 620 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=MS L=0.15 W=48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 100 760 130 {}
N 760 130 760 300 {}
N 760 -370 760 70 {}
C {lab_wire.sym} 760 -100 3 0 {name=l5 lab=en_s}
C {lab_pin.sym} 720 100 0 0 {name=l6 lab=ib}
T {off while ib is low; deep in triode at 80 % ib
at ss_cold, or ib leaks past the loop to the tail} 640 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -900 0 0 {name=MPR L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1000 -900 1000 -930 {}
N 1000 -930 1000 -1000 {}
N 800 -900 960 -900 {}
N 760 -840 880 -840 {}
N 880 -840 880 -900 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RB W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 0 0 0 {name=l7 lab=vss}
N 1000 -870 1000 -30 {}
N 1000 30 1000 300 {}
C {lab_wire.sym} 1000 -500 1 0 {name=l8 lab=rep_g}
N 1000 -200 560 -200 {}
N 560 -200 560 100 {}
T {VGS/R, about 27 uA} 1020 60 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MP3 L=0.5 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 -900 1220 -930 {}
N 1220 -930 1220 -1000 {}
C {lab_pin.sym} 1180 -900 0 0 {name=l9 lab=ref_p}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 1 {name=MN0 L=0.5 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 100 1220 130 {}
N 1220 130 1220 300 {}
N 1220 -870 1220 70 {}
C {lab_wire.sym} 1220 -500 1 0 {name=l10 lab=tail_g}
N 1220 40 1300 40 {}
N 1300 40 1300 100 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -900 0 0 {name=MP4 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 -900 1400 -930 {}
N 1400 -930 1400 -1000 {}
C {lab_pin.sym} 1360 -900 0 0 {name=l11 lab=ref_p}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -100 0 0 {name=MG L=0.25 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 -100 1500 -100 {}
C {lab_pin.sym} 1500 -100 0 1 {name=l12 lab=vss}
N 1400 -870 1400 -130 {}
C {lab_wire.sym} 1400 -600 1 0 {name=l13 lab=rf_b}
N 1400 -160 1360 -160 {}
N 1360 -160 1360 -100 {}
T {M1 replica, same density} 1420 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RG W=0.35 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=vss}
N 1400 -70 1400 -30 {}
N 1400 30 1400 300 {}
C {lab_wire.sym} 1400 -50 1 0 {name=l15 lab=rep_s}
T {tail VDS about 0.25 V} 1420 60 0 0 0.25 0.25 {}

N 1400 -450 1760 -450 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -360 0 0 {name=CCP W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1560 -390 1640 -390 {}
N 1640 -330 1640 -300 {}
N 1640 -300 2080 -300 {}
C {lab_wire.sym} 1900 -300 0 0 {name=l16 lab=gp}
T {0.5 pF, 1.6 ns with RBP} 1480 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -420 0 0 {name=RBP W=0.69 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -420 0 0 {name=l17 lab=vss}
N 1760 -390 1760 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -360 0 0 {name=CCN W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3240 -390 3160 -390 {}
N 3160 -330 3160 -300 {}
N 3160 -300 2720 -300 {}
C {lab_wire.sym} 2900 -300 0 0 {name=l18 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 3040 -420 0 1 {name=RBN W=0.69 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3060 -420 0 1 {name=l19 lab=vss}
N 3040 -390 3040 -300 {}
C {lab_pin.sym} 3040 -450 0 1 {name=l20 lab=rf_b}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=M1 L=0.25 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 -300 2220 -300 {}
C {lab_pin.sym} 2220 -300 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 1 {name=M2 L=0.25 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 2680 -300 2580 -300 {}
C {lab_pin.sym} 2580 -300 0 0 {name=l22 lab=vss}
T {gm/Id about 10 at 0.5 mA} 1820 -280 0 0 0.25 0.25 {}
N 2120 -270 2120 -220 {}
N 2680 -270 2680 -220 {}
N 1980 -220 2260 -220 {}
C {lab_wire.sym} 2050 -220 0 0 {name=l23 lab=sp}
N 2540 -220 2820 -220 {}
C {lab_wire.sym} 2750 -220 0 0 {name=l24 lab=sn}
C {sky130_fd_pr/res_high_po.sym} 1980 -160 0 0 {name=RS1 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 -160 0 0 {name=l25 lab=vss}
N 1980 -220 1980 -190 {}
N 1980 -130 1980 -80 {}
C {sky130_fd_pr/res_high_po.sym} 2120 -160 0 0 {name=RS1_1 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -160 0 0 {name=l26 lab=vss}
N 2120 -220 2120 -190 {}
N 2120 -130 2120 -80 {}
C {sky130_fd_pr/res_high_po.sym} 2260 -160 0 0 {name=RS1_2 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -160 0 0 {name=l27 lab=vss}
N 2260 -220 2260 -190 {}
N 2260 -130 2260 -80 {}
C {sky130_fd_pr/res_high_po.sym} 2540 -160 0 1 {name=RS2 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 -160 0 1 {name=l28 lab=vss}
N 2540 -220 2540 -190 {}
N 2540 -130 2540 -80 {}
C {sky130_fd_pr/res_high_po.sym} 2680 -160 0 1 {name=RS2_1 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -160 0 1 {name=l29 lab=vss}
N 2680 -220 2680 -190 {}
N 2680 -130 2680 -80 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -160 0 1 {name=RS2_2 W=5.73 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2840 -160 0 1 {name=l30 lab=vss}
N 2820 -220 2820 -190 {}
N 2820 -130 2820 -80 {}
N 1980 -80 2820 -80 {}
C {lab_wire.sym} 2460 -80 0 0 {name=l31 lab=tail}
T {degeneration, IIP3 against gain, three strips a side} 1840 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 100 0 0 {name=MT L=0.5 W=60 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 100 2400 130 {}
N 2400 130 2400 300 {}
N 2400 70 2400 -80 {}
N 1260 100 2360 100 {}
T {two MPR into MN0, one finger of MT: 0.8 mA} 2440 140 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -480 0 0 {name=Q1 L=0.15 W=30 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -480 0 1 {name=Q2 L=0.15 W=30 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 -480 0 0 {name=Q3 L=0.15 W=30 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 -480 0 1 {name=Q4 L=0.15 W=30 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2000 -480 2120 -480 {}
N 2240 -480 2120 -480 {}
C {lab_wire.sym} 2120 -480 0 0 {name=l32 lab=vss}
N 2560 -480 2680 -480 {}
N 2800 -480 2680 -480 {}
C {lab_wire.sym} 2680 -480 0 0 {name=l33 lab=vss}
N 1840 -480 1960 -480 {}
C {lab_pin.sym} 2840 -480 0 1 {name=l34 lab=lop}
N 2280 -480 2400 -480 {}
N 2400 -480 2520 -480 {}
C {lab_wire.sym} 2400 -480 0 0 {name=l35 lab=lon}
N 2000 -450 2000 -400 {}
N 2240 -450 2240 -400 {}
N 2000 -400 2240 -400 {}
N 2120 -330 2120 -400 {}
C {lab_wire.sym} 2060 -400 0 0 {name=l36 lab=cs_p}
N 2560 -450 2560 -400 {}
N 2800 -450 2800 -400 {}
N 2560 -400 2800 -400 {}
N 2680 -330 2680 -400 {}
C {lab_wire.sym} 2740 -400 0 0 {name=l37 lab=cs_n}
T {low VT and 60 um keep the common
source above 0.5 V at every corner} 2880 -500 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 2000 -900 0 0 {name=RL2 W=1.41 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -900 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 -900 0 1 {name=RL1 W=1.41 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 -900 0 1 {name=l39 lab=vss}
N 2000 -930 2000 -1000 {}
N 2800 -930 2800 -1000 {}
T {1.1 kohm, 0.46 V drop: the low-VT quad sits
higher, so the IF keeps its headroom for IIP3} 2840 -980 0 0 0.25 0.25 {}
N 2000 -870 2000 -660 {}
N 2000 -660 2000 -510 {}
N 2800 -870 2800 -780 {}
N 2800 -780 2800 -510 {}
N 2240 -510 2240 -780 {}
N 2560 -510 2560 -660 {}
N 2240 -780 3740 -780 {}
N 2000 -660 3520 -660 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -600 0 0 {name=CIF2 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3420 -660 3420 -630 {}
N 3420 -570 3420 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 -720 0 0 {name=CIF1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3640 -780 3640 -750 {}
N 3640 -690 3640 300 {}
T {IF pole 83 MHz with the load} 3440 -560 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 -720 0 0 {name=MNC L=0.15 W=400 nf=80 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3100 -720 3180 -720 {}
C {lab_pin.sym} 3180 -720 0 1 {name=l40 lab=vss}
N 3100 -750 3100 -780 {}
N 3100 -690 3100 -660 {}
C {lab_pin.sym} 3060 -720 0 0 {name=l41 lab=if_enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -720 2 0 {name=MPC L=0.35 W=600 nf=120 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3380 -750 3380 -780 {}
N 3380 -690 3380 -660 {}
N 3380 -720 3260 -720 {}
C {lab_pin.sym} 3260 -720 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 3420 -720 0 1 {name=l43 lab=if_en}
T {closed while if_en is low; low VT because the IF
sits mid-supply, 35 dB down at ss_cold} 3040 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -300 0 0 {name=MPI L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3900 -300 3900 -330 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 100 0 0 {name=MNI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3900 100 3900 130 {}
N 3900 -330 3900 -1000 {}
N 3900 130 3900 300 {}
N 3860 -300 3860 100 {}
N 3800 -100 3860 -100 {}
N 3900 -270 3900 70 {}
N 3900 -100 3980 -100 {}
C {lab_pin.sym} 3980 -100 0 1 {name=l44 lab=if_enb}

C {ipin.sym} -300 -600 0 0 {name=p16 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=MPDP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -80 -700 -80 -730 {}
N -80 -730 -80 -1000 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -80 -500 -80 -470 {}
N -80 -470 -80 300 {}
N -80 -670 -80 -530 {}
N -120 -700 -120 -500 {}
N -300 -600 -120 -600 {}
C {lab_wire.sym} -80 -600 1 0 {name=l50 lab=pd_b}
T {pd inverted for the pull-ups} -240 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -750 0 0 {name=MUB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 200 -750 200 -780 {}
N 200 -780 200 -1000 {}
N 200 -720 200 -700 {}
N 200 -700 280 -700 {}
C {lab_pin.sym} 160 -750 0 0 {name=l51 lab=pd_b}
C {sky130_fd_pr/pfet_01v8.sym} 660 -780 0 0 {name=MUR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 680 -780 680 -810 {}
N 680 -810 680 -1000 {}
N 680 -750 680 -700 {}
N 680 -700 760 -700 {}
C {lab_pin.sym} 640 -780 0 0 {name=l52 lab=pd_b}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -200 0 0 {name=MDT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 -200 1140 -170 {}
N 1140 -170 1140 300 {}
N 1140 -230 1140 -260 {}
N 1140 -260 1220 -260 {}
C {lab_pin.sym} 1100 -200 0 0 {name=l53 lab=pd}
T {asleep, mirror gates to their off rails at once} 560 -1080 0 0 0.25 0.25 {}
