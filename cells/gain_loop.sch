v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_loop.sch  replica preamp and error amplifier for VTAIL} 0 -260 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=TGTP}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=TGTN}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=NBIAS}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=VTAIL}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=VSSA}
T {Replica preamp, twice the array unit} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRA1 W=72 L=0.30 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=REPLICA_N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=REPLICA_TAIL_A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {2 x preamp MA1} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MRA2 W=72 L=0.30 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=REPLICA_P}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=REPLICA_TAIL_A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {2 x preamp MA2} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MRB1 W=72 L=0.30 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=REPLICA_P}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=REPLICA_TAIL_B}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSSA}
T {2 x preamp MB1} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MRB2 W=72 L=0.30 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l13 lab=REPLICA_N}
C {devices/lab_pin.sym} 480 200 0 0 {name=l14 lab=REF}
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 lab=REPLICA_TAIL_B}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 lab=VSSA}
T {2 x preamp MB2} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MRTA W=40 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=REPLICA_TAIL_A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=VTAIL}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VSSA}
T {2 x preamp tail} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MRTB W=40 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l21 lab=REPLICA_TAIL_B}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22 lab=VTAIL}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 520 400 0 1 {name=l24 lab=VSSA}
T {2 x preamp tail} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RRP W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l26 lab=REPLICA_P}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 lab=VSSA}
T {R_L / 2} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RRN W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l29 lab=REPLICA_N}
C {devices/lab_pin.sym} 980 200 0 0 {name=l30 lab=VSSA}
T {R_L / 2} 1060 190 0 0 0.2 0.2 {}
T {Error amplifier: replica output against TGTP - TGTN} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M1P W=10 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l31 lab=ERROR}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32 lab=REPLICA_P}
C {devices/lab_pin.sym} 20 830 0 1 {name=l33 lab=SOURCE_1P}
C {devices/lab_pin.sym} 20 800 0 1 {name=l34 lab=VSSA}
T {area 30 um2 keeps the amplifier offset near 1 % of the 250 mV target} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=M1N W=10 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l35 lab=MIRROR}
C {devices/lab_pin.sym} 480 800 0 0 {name=l36 lab=REPLICA_N}
C {devices/lab_pin.sym} 520 830 0 1 {name=l37 lab=SOURCE_1N}
C {devices/lab_pin.sym} 520 800 0 1 {name=l38 lab=VSSA}
T {matched to M1P} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=M2P W=10 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l39 lab=MIRROR}
C {devices/lab_pin.sym} 980 800 0 0 {name=l40 lab=TGTP}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l41 lab=SOURCE_2P}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l42 lab=VSSA}
T {matched to M1P} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=M2N W=10 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l43 lab=ERROR}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l44 lab=TGTN}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l45 lab=SOURCE_2N}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l46 lab=VSSA}
T {matched to M1P} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R1P W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l47 lab=SOURCE_1P}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l48 lab=TAIL_1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l49 lab=VSSA}
T {20 kohm: each pair sees 250 mV, so it is degenerated to stay linear} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1000 0 0 {name=R1N W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 970 0 1 {name=l50 lab=SOURCE_1N}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l51 lab=TAIL_1}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l52 lab=VSSA}
T {matched to R1P} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R2P W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l53 lab=SOURCE_2P}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l54 lab=TAIL_2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l55 lab=VSSA}
T {matched to R1P} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=R2N W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l56 lab=SOURCE_2N}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l57 lab=TAIL_2}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l58 lab=VSSA}
T {matched to R1P} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1200 0 0 {name=MT1 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1170 0 1 {name=l59 lab=SHIFT_1}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l60 lab=NBIAS}
C {devices/lab_pin.sym} 270 1230 0 1 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 270 1200 0 1 {name=l62 lab=VSSA}
T {two bias units, 20 uA} 310 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1200 0 0 {name=RSHIFT W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1170 0 1 {name=l63 lab=TAIL_1}
C {devices/lab_pin.sym} 750 1230 0 1 {name=l64 lab=SHIFT_1}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l65 lab=VSSA}
T {5 kohm brings MT1 near the drain voltage of MT2. 10 kohm left MT1 in triode at ff, 85 C and 1.62 V} 810 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1200 0 0 {name=MT2 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1170 0 1 {name=l66 lab=TAIL_2}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l67 lab=NBIAS}
C {devices/lab_pin.sym} 1270 1230 0 1 {name=l68 lab=VSSA}
C {devices/lab_pin.sym} 1270 1200 0 1 {name=l69 lab=VSSA}
T {two bias units, 20 uA} 1310 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1450 0 0 {name=RLD W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1420 0 1 {name=l70 lab=VDDA}
C {devices/lab_pin.sym} 0 1480 0 1 {name=l71 lab=MIRROR_SOURCE}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l72 lab=VSSA}
T {5 kohm degeneration divides the lvt mirror mismatch by two} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1450 0 0 {name=RLO W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1420 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 500 1480 0 1 {name=l74 lab=OUTPUT_SOURCE}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l75 lab=VSSA}
T {matched to RLD} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1650 0 0 {name=MLD W=40 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l76 lab=MIRROR_TOP}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l77 lab=MIRROR}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l78 lab=MIRROR_SOURCE}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l79 lab=VDDA}
T {lvt keeps MIRROR high enough for M2P at ss_cold} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1650 0 0 {name=MLO W=40 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1680 0 1 {name=l80 lab=OUTPUT_TOP}
C {devices/lab_pin.sym} 480 1650 0 0 {name=l81 lab=MIRROR}
C {devices/lab_pin.sym} 520 1620 0 1 {name=l82 lab=OUTPUT_SOURCE}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l83 lab=VDDA}
T {matched to MLD} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1650 0 0 {name=MNC W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1620 0 1 {name=l84 lab=PCAS}
C {devices/lab_pin.sym} 1480 1650 0 0 {name=l85 lab=NBIAS}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l87 lab=VSSA}
T {two bias units, 20 uA} 1560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=MLDC W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l88 lab=MIRROR}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l89 lab=PCAS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l90 lab=MIRROR_TOP}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l91 lab=VDDA}
T {matched to MLOC} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1850 0 0 {name=MLOC W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1880 0 1 {name=l92 lab=ERROR}
C {devices/lab_pin.sym} 480 1850 0 0 {name=l93 lab=PCAS}
C {devices/lab_pin.sym} 520 1820 0 1 {name=l94 lab=OUTPUT_TOP}
C {devices/lab_pin.sym} 520 1850 0 1 {name=l95 lab=VDDA}
T {cascode: first stage gain near 40 dB} 560 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1850 0 0 {name=MPC W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1880 0 1 {name=l96 lab=PCAS}
C {devices/lab_pin.sym} 1480 1850 0 0 {name=l97 lab=PCAS}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l98 lab=VDDA}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l99 lab=VDDA}
T {small W/L: PCAS leaves 0.3 V on MLO} 1560 1840 0 0 0.2 0.2 {}
T {Second stage and Miller compensation} 0 2050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2250 0 0 {name=MS2 W=12 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l100 lab=DRIVE}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l101 lab=ERROR}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l103 lab=VDDA}
T {Vsg near 0.8 V keeps ERROR between the M1P and cascode limits} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=MS2N W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2220 0 1 {name=l104 lab=DRIVE}
C {devices/lab_pin.sym} 480 2250 0 0 {name=l105 lab=NBIAS}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l106 lab=VSSA}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l107 lab=VSSA}
T {four bias units, 40 uA: the current sets the second pole} 560 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2250 0 0 {name=RZ W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2220 0 1 {name=l108 lab=DRIVE}
C {devices/lab_pin.sym} 1000 2280 0 1 {name=l109 lab=COMPENSATION}
C {devices/lab_pin.sym} 980 2250 0 0 {name=l110 lab=VSSA}
T {moves the Miller zero into the left half plane} 1060 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2250 0 0 {name=CC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2220 0 1 {name=l111 lab=COMPENSATION}
C {devices/lab_pin.sym} 1500 2280 0 1 {name=l112 lab=ERROR}
T {Miller capacitor} 1560 2240 0 0 0.2 0.2 {}
T {Output stage: clamp current steered between VTAIL and VSSA} 0 2450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2650 0 0 {name=MCS W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l113 lab=CLAMP_TOP}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l114 lab=PD}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l116 lab=VDDA}
T {opens the clamp reference in PD} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2650 0 0 {name=RCLAMP W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2620 0 1 {name=l117 lab=CLAMP_TOP}
C {devices/lab_pin.sym} 500 2680 0 1 {name=l118 lab=CLAMP_REF}
C {devices/lab_pin.sym} 480 2650 0 0 {name=l119 lab=VSSA}
T {(VDDA - Vgs) / RCLAMP follows supply and R_L, as the headroom does} 560 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2650 0 0 {name=MCR W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2620 0 1 {name=l120 lab=CLAMP_REF}
C {devices/lab_pin.sym} 980 2650 0 0 {name=l121 lab=CLAMP_REF}
C {devices/lab_pin.sym} 1020 2680 0 1 {name=l122 lab=VSSA}
C {devices/lab_pin.sym} 1020 2650 0 1 {name=l123 lab=VSSA}
T {clamp reference diode} 1060 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MNB W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l124 lab=PBIAS}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l125 lab=CLAMP_REF}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l126 lab=VSSA}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l127 lab=VSSA}
T {matched to MCR} 60 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2900 0 0 {name=MNB2 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2870 0 1 {name=l128 lab=PBIAS}
C {devices/lab_pin.sym} 230 2900 0 0 {name=l129 lab=NBIAS}
C {devices/lab_pin.sym} 270 2930 0 1 {name=l130 lab=VSSA}
C {devices/lab_pin.sym} 270 2900 0 1 {name=l131 lab=VSSA}
T {two bias units: a fixed half keeps the clamp near 1.5 x the need at every corner} 310 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2900 0 0 {name=MPB W=8.4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2930 0 1 {name=l132 lab=PBIAS}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l133 lab=PBIAS}
C {devices/lab_pin.sym} 520 2870 0 1 {name=l134 lab=CLAMP_SUPPLY}
C {devices/lab_pin.sym} 520 2900 0 1 {name=l135 lab=VDDA}
T {5 % wider than an MLIM unit, which trims the clamp to about 1.45 x at tt} 560 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2900 0 0 {name=MLIM W=8 L=0.5 nf=1 mult=14 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2930 0 1 {name=l136 lab=LIMIT}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l137 lab=PBIAS}
C {devices/lab_pin.sym} 1020 2870 0 1 {name=l138 lab=CLAMP_SUPPLY}
C {devices/lab_pin.sym} 1020 2900 0 1 {name=l139 lab=VDDA}
T {clamp current, under 1.5 x the diode current at every corner} 1060 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2900 0 0 {name=MSLEEP W=40 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2930 0 1 {name=l140 lab=CLAMP_SUPPLY}
C {devices/lab_pin.sym} 2480 2900 0 0 {name=l141 lab=PD}
C {devices/lab_pin.sym} 2520 2870 0 1 {name=l142 lab=VDDA}
C {devices/lab_pin.sym} 2520 2900 0 1 {name=l143 lab=VDDA}
T {standard Vt: the lvt clamp leaks 0.5 uA at ff_hot without it} 2560 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2900 0 0 {name=MNS W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 1 {name=l144 lab=STEER}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l145 lab=NBIAS}
C {devices/lab_pin.sym} 1520 2930 0 1 {name=l146 lab=VSSA}
C {devices/lab_pin.sym} 1520 2900 0 1 {name=l147 lab=VSSA}
T {two bias units, 20 uA} 1560 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2900 0 0 {name=MPS W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2930 0 1 {name=l148 lab=STEER}
C {devices/lab_pin.sym} 1980 2900 0 0 {name=l149 lab=STEER}
C {devices/lab_pin.sym} 2020 2870 0 1 {name=l150 lab=VDDA}
C {devices/lab_pin.sym} 2020 2900 0 1 {name=l151 lab=VDDA}
T {small W/L: STEER leaves about 0.35 V on MLIM} 2060 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3150 0 0 {name=MCTL W=80 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3180 0 1 {name=l152 lab=VTAIL}
C {devices/lab_pin.sym} -20 3150 0 0 {name=l153 lab=DRIVE}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l154 lab=LIMIT}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l155 lab=VDDA}
T {steers into the diode} 60 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3150 0 0 {name=MDUMP W=80 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 3180 0 1 {name=l156 lab=VSSA}
C {devices/lab_pin.sym} 480 3150 0 0 {name=l157 lab=STEER}
C {devices/lab_pin.sym} 520 3120 0 1 {name=l158 lab=LIMIT}
C {devices/lab_pin.sym} 520 3150 0 1 {name=l159 lab=VDDA}
T {matched to MCTL} 560 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3150 0 0 {name=MDIODE W=40 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3120 0 1 {name=l160 lab=VTAIL}
C {devices/lab_pin.sym} 980 3150 0 0 {name=l161 lab=VTAIL}
C {devices/lab_pin.sym} 1020 3180 0 1 {name=l162 lab=VSSA}
C {devices/lab_pin.sym} 1020 3150 0 1 {name=l163 lab=VSSA}
T {one preamp tail: low VTAIL impedance keeps that pole far above the unity gain} 1060 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3150 0 0 {name=MCLAMP W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3120 0 1 {name=l164 lab=LIMIT}
C {devices/lab_pin.sym} 1480 3150 0 0 {name=l165 lab=PCAS}
C {devices/lab_pin.sym} 1520 3180 0 1 {name=l166 lab=DRIVE}
C {devices/lab_pin.sym} 1520 3150 0 1 {name=l167 lab=VSSA}
T {holds DRIVE a Vgs below PCAS, just past full steering, so the loop leaves the current clamp quickly. Standard Vt: an lvt one held DRIVE at ff, 85 C and 1.62 V and cut the loop gain to 17 dB} 1560 3140 0 0 0.2 0.2 {}
T {Power-down} 0 3350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3550 0 0 {name=MPDV W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l168 lab=VTAIL}
C {devices/lab_pin.sym} -20 3550 0 0 {name=l169 lab=PD}
C {devices/lab_pin.sym} 20 3580 0 1 {name=l170 lab=VSSA}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l171 lab=VSSA}
T {pulls VTAIL to VSSA} 60 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3550 0 0 {name=MPDE W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3580 0 1 {name=l172 lab=ERROR}
C {devices/lab_pin.sym} 480 3550 0 0 {name=l173 lab=PD_B}
C {devices/lab_pin.sym} 520 3520 0 1 {name=l174 lab=VDDA}
C {devices/lab_pin.sym} 520 3550 0 1 {name=l175 lab=VDDA}
T {turns MS2 off} 560 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3550 0 0 {name=MPDB W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3580 0 1 {name=l176 lab=PBIAS}
C {devices/lab_pin.sym} 980 3550 0 0 {name=l177 lab=PD_B}
C {devices/lab_pin.sym} 1020 3520 0 1 {name=l178 lab=VDDA}
C {devices/lab_pin.sym} 1020 3550 0 1 {name=l179 lab=VDDA}
T {turns MLIM off} 1060 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3550 0 0 {name=MPDR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 3520 0 1 {name=l180 lab=CLAMP_REF}
C {devices/lab_pin.sym} 2980 3550 0 0 {name=l181 lab=PD}
C {devices/lab_pin.sym} 3020 3580 0 1 {name=l182 lab=VSSA}
C {devices/lab_pin.sym} 3020 3550 0 1 {name=l183 lab=VSSA}
T {turns MNB off} 3060 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3550 0 0 {name=MPDD W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3580 0 1 {name=l184 lab=DRIVE}
C {devices/lab_pin.sym} 1480 3550 0 0 {name=l185 lab=PD_B}
C {devices/lab_pin.sym} 1520 3520 0 1 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 1520 3550 0 1 {name=l187 lab=VDDA}
T {MCTL off; DRIVE falls at release and drags ERROR with it} 1560 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3550 0 0 {name=MIP W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3580 0 1 {name=l188 lab=PD_B}
C {devices/lab_pin.sym} 1980 3550 0 0 {name=l189 lab=PD}
C {devices/lab_pin.sym} 2020 3520 0 1 {name=l190 lab=VDDA}
C {devices/lab_pin.sym} 2020 3550 0 1 {name=l191 lab=VDDA}
T {inverter} 2060 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3550 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3520 0 1 {name=l192 lab=PD_B}
C {devices/lab_pin.sym} 2480 3550 0 0 {name=l193 lab=PD}
C {devices/lab_pin.sym} 2520 3580 0 1 {name=l194 lab=VSSA}
C {devices/lab_pin.sym} 2520 3550 0 1 {name=l195 lab=VSSA}
T {inverter} 2560 3540 0 0 0.2 0.2 {}
