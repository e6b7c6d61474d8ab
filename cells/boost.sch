v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost.sch  charge pump and gate driver of the series input switches} 0 -500 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CAL}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=VGATE}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSSA}
T {Pump clock, stopped in power-down} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MPDINVP W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l3 lab=PD_B}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 40 -60 0 0 {name=MPDINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l5 lab=PD_B}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MNANDPA W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l11 lab=GATED_B}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l12 lab=VDDA}
T {NAND of CLK and PD_B: only the clock pin moves in power-down} 410 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=MNANDPB W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l14 lab=PD_B}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l15 lab=GATED_B}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 0 {name=MNANDNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 70 0 1 {name=l17 lab=GATED_B}
C {devices/lab_pin.sym} 320 100 0 0 {name=l18 lab=PD_B}
C {devices/lab_pin.sym} 360 130 0 1 {name=l19 lab=NAND_MID}
C {devices/lab_pin.sym} 360 100 0 1 {name=l20 lab=VSSA}
T {PD_B on the output side, so the clock does not pump the stack in power-down} 410 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 240 0 0 {name=MNANDNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 1 {name=l21 lab=NAND_MID}
C {devices/lab_pin.sym} 320 240 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 360 270 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 360 240 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MDRVNP W=12 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l26 lab=GATED_B}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l27 lab=PHASE_N}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l28 lab=VDDA}
T {drives a 1.8 pF pump capacitor} 710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -60 0 0 {name=MDRVNN W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l29 lab=PHASE_N}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l30 lab=GATED_B}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MDRVPP W=12 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l34 lab=PHASE_N}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l35 lab=PHASE_P}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l36 lab=VDDA}
T {drives the other pump capacitor} 1010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -60 0 0 {name=MDRVPN W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -90 0 1 {name=l37 lab=PHASE_P}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l38 lab=PHASE_N}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 960 -60 0 1 {name=l40 lab=VSSA}
T {Cross-coupled doubler, thick oxide} 1300 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -200 0 0 {name=CPUMPA model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -230 0 1 {name=l41 lab=PUMP_A}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=l42 lab=PHASE_P}
T {1.8 pF: VGATE within 10 % of its level 80 ns after power-on at ss_cold} 1400 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -60 0 0 {name=CPUMPB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -90 0 1 {name=l43 lab=PUMP_B}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l44 lab=PHASE_N}
T {same as CPUMPA} 1400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -200 0 0 {name=MCHARGEA W=12 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -230 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l46 lab=PUMP_B}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l47 lab=PUMP_A}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l48 lab=VSSA}
T {charges PUMP_A to VDDA while PUMP_B is high} 1710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -60 0 0 {name=MCHARGEB W=12 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -90 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l50 lab=PUMP_A}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l51 lab=PUMP_B}
C {devices/lab_pin.sym} 1660 -60 0 1 {name=l52 lab=VSSA}
T {same as MCHARGEA} 1710 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 100 0 0 {name=MPASSA W=12 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l53 lab=PUMP_A}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l54 lab=PUMP_B}
C {devices/lab_pin.sym} 1660 130 0 1 {name=l55 lab=VBOOST}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l56 lab=VBOOST}
T {passes PUMP_A to VBOOST while it is high} 1710 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 240 0 0 {name=MPASSB W=12 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 210 0 1 {name=l57 lab=PUMP_B}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l58 lab=PUMP_A}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l59 lab=VBOOST}
C {devices/lab_pin.sym} 1660 240 0 1 {name=l60 lab=VBOOST}
T {same as MPASSA} 1710 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 -200 0 0 {name=MKEEP W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -230 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 1960 -170 0 1 {name=l63 lab=VBOOST}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=l64 lab=VSSA}
T {holds VBOOST near VDDA before the pump runs} 2010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 100 0 0 {name=MRESET W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 70 0 1 {name=l65 lab=VBOOST}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l66 lab=PD_SHIFT_A}
C {devices/lab_pin.sym} 1960 130 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 1960 100 0 1 {name=l68 lab=VBOOST}
T {returns VBOOST to VDDA in power-down, so that every release starts the pump from the same state} 2010 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -60 0 0 {name=CBOOST model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -90 0 1 {name=l69 lab=VBOOST}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l70 lab=VSSA}
T {1.8 pF reservoir shares its charge with the gates as calibration ends} 2000 -70 0 0 0.2 0.2 {}
T {Gate driver, level shifted to VBOOST} 2300 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -200 0 0 {name=MCALP W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -230 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l72 lab=CAL}
C {devices/lab_pin.sym} 2360 -170 0 1 {name=l73 lab=CAL_B}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l74 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -60 0 0 {name=MCALN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -90 0 1 {name=l75 lab=CAL_B}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l76 lab=CAL}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l77 lab=VSSA}
C {devices/lab_pin.sym} 2360 -60 0 1 {name=l78 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -200 0 0 {name=MSHIFTA W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -230 0 1 {name=l79 lab=SHIFT_A}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l80 lab=CAL}
C {devices/lab_pin.sym} 2660 -170 0 1 {name=l81 lab=VSSA}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l82 lab=VSSA}
T {pulls SHIFT_A low in calibration} 2710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -60 0 0 {name=MSHIFTB W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -90 0 1 {name=l83 lab=SHIFT_B}
C {devices/lab_pin.sym} 2620 -60 0 0 {name=l84 lab=CAL_B}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l85 lab=VSSA}
C {devices/lab_pin.sym} 2660 -60 0 1 {name=l86 lab=VSSA}
T {pulls SHIFT_B low in normal mode} 2710 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 100 0 0 {name=MLATCHA W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 70 0 1 {name=l87 lab=VBOOST}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l88 lab=SHIFT_B}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l89 lab=SHIFT_A}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l90 lab=VBOOST}
T {weak, so that either pull-down wins} 2710 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 240 0 0 {name=MLATCHB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 210 0 1 {name=l91 lab=VBOOST}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l92 lab=SHIFT_A}
C {devices/lab_pin.sym} 2660 270 0 1 {name=l93 lab=SHIFT_B}
C {devices/lab_pin.sym} 2660 240 0 1 {name=l94 lab=VBOOST}
T {same as MLATCHA} 2710 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 400 0 0 {name=MPDSHIFTA W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 370 0 1 {name=l95 lab=PD_SHIFT_A}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l96 lab=PD}
C {devices/lab_pin.sym} 2660 430 0 1 {name=l97 lab=VSSA}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l98 lab=VSSA}
T {pulls PD_SHIFT_A low in power-down} 2710 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 540 0 0 {name=MPDSHIFTB W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 510 0 1 {name=l99 lab=PD_SHIFT_B}
C {devices/lab_pin.sym} 2620 540 0 0 {name=l100 lab=PD_B}
C {devices/lab_pin.sym} 2660 570 0 1 {name=l101 lab=VSSA}
C {devices/lab_pin.sym} 2660 540 0 1 {name=l102 lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 680 0 0 {name=MPDLATCHA W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 650 0 1 {name=l103 lab=VBOOST}
C {devices/lab_pin.sym} 2620 680 0 0 {name=l104 lab=PD_SHIFT_B}
C {devices/lab_pin.sym} 2660 710 0 1 {name=l105 lab=PD_SHIFT_A}
C {devices/lab_pin.sym} 2660 680 0 1 {name=l106 lab=VBOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 820 0 0 {name=MPDLATCHB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 790 0 1 {name=l107 lab=VBOOST}
C {devices/lab_pin.sym} 2620 820 0 0 {name=l108 lab=PD_SHIFT_A}
C {devices/lab_pin.sym} 2660 850 0 1 {name=l109 lab=PD_SHIFT_B}
C {devices/lab_pin.sym} 2660 820 0 1 {name=l110 lab=VBOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2940 -200 0 0 {name=MON W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l111 lab=VBOOST}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l112 lab=SHIFT_B}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l113 lab=VGATE}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l114 lab=VBOOST}
T {charges the 20 series gates, 1.2 pF, in about 5 ns} 3010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 -60 0 0 {name=MOFF W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -90 0 1 {name=l115 lab=VGATE}
C {devices/lab_pin.sym} 2920 -60 0 0 {name=l116 lab=SHIFT_B}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l117 lab=VSSA}
C {devices/lab_pin.sym} 2960 -60 0 1 {name=l118 lab=VSSA}
T {opens every series gate in calibration} 3010 -70 0 0 0.2 0.2 {}
