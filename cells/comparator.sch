v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM latch with NAND SR latch} 0 -500 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSSA}
T {Input pair and tail} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -100 0 0 {name=MINP W=8 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l1 lab=DRAINP}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l4 lab=VSSA}
T {8 x 0.35 lvt: 4.6 mV pair sigma by Pelgrom} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -100 0 0 {name=MINN W=8 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l5 lab=DRAINN}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l8 lab=VSSA}
T {matched to MINP} 410 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 190 40 0 0 {name=MTAIL W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 210 10 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 170 40 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 210 70 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 210 40 0 1 {name=l12 lab=VSSA}
T {evaluates while CLK is high} 260 30 0 0 0.2 0.2 {}
T {Regenerative latch} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -100 0 0 {name=MLATCHNP W=1.5 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l13 lab=DECIDEP}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l14 lab=DECIDEN}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l15 lab=DRAINP}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l16 lab=VSSA}
T {lvt starts the regeneration earlier, L = 0.25 for matching} 710 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -100 0 0 {name=MLATCHNN W=1.5 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l17 lab=DECIDEN}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l18 lab=DECIDEP}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l19 lab=DRAINN}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l20 lab=VSSA}
T {matched to MLATCHNP} 1010 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -260 0 0 {name=MLATCHPP W=1.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l21 lab=DECIDEP}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l22 lab=DECIDEN}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l24 lab=VDDA}
T {restores the high side only} 710 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -260 0 0 {name=MLATCHPN W=1.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l25 lab=DECIDEN}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l26 lab=DECIDEP}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l28 lab=VDDA}
T {matched to MLATCHPP} 1010 -270 0 0 0.2 0.2 {}
T {Precharge while CLK is low} 1200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -260 0 0 {name=MPRECHARGEP W=0.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l29 lab=DECIDEP}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l32 lab=VDDA}
T {small: 2.5 ns to precharge} 1310 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -260 0 0 {name=MPRECHARGEN W=0.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l33 lab=DECIDEN}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1560 -290 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l36 lab=VDDA}
T {same as MPRECHARGEP} 1610 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=MPRECHARGEDP W=0.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l37 lab=DRAINP}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l40 lab=VDDA}
T {keep: without the drain precharge the side that decided low resets late, and its kick-back leaves 6 mV on the input at ss_cold} 1310 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -100 0 0 {name=MPRECHARGEDN W=0.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l41 lab=DRAINN}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l44 lab=VDDA}
T {same as MPRECHARGEDP} 1610 -110 0 0 0.2 0.2 {}
T {Decision buffers} 1800 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -260 0 0 {name=MSETBUFFER1P W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -230 0 1 {name=l45 lab=DECIDEP_B}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l46 lab=DECIDEP}
C {devices/lab_pin.sym} 1860 -290 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1860 -260 0 1 {name=l48 lab=VDDA}
T {inverters load both latch sides alike whatever the held state. A NAND input here gave over 1 mV of hysteresis} 1910 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -100 0 0 {name=MSETBUFFER1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -130 0 1 {name=l49 lab=DECIDEP_B}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l50 lab=DECIDEP}
C {devices/lab_pin.sym} 1860 -70 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l52 lab=VSSA}
T {small load on DECIDEP} 1910 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -260 0 0 {name=MSETBUFFER2P W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -230 0 1 {name=l53 lab=SET_B}
C {devices/lab_pin.sym} 2120 -260 0 0 {name=l54 lab=DECIDEP_B}
C {devices/lab_pin.sym} 2160 -290 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 2160 -260 0 1 {name=l56 lab=VDDA}
T {drives one NAND input} 2210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -100 0 0 {name=MSETBUFFER2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l57 lab=SET_B}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l58 lab=DECIDEP_B}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l60 lab=VSSA}
T {drives one NAND input} 2210 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -260 0 0 {name=MRESETBUFFER1P W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -230 0 1 {name=l61 lab=DECIDEN_B}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l62 lab=DECIDEN}
C {devices/lab_pin.sym} 2460 -290 0 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 2460 -260 0 1 {name=l64 lab=VDDA}
T {same as the set side} 2510 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -100 0 0 {name=MRESETBUFFER1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -130 0 1 {name=l65 lab=DECIDEN_B}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l66 lab=DECIDEN}
C {devices/lab_pin.sym} 2460 -70 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 2460 -100 0 1 {name=l68 lab=VSSA}
T {same as the set side} 2510 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -260 0 0 {name=MRESETBUFFER2P W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -230 0 1 {name=l69 lab=RESET_B}
C {devices/lab_pin.sym} 2720 -260 0 0 {name=l70 lab=DECIDEN_B}
C {devices/lab_pin.sym} 2760 -290 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 2760 -260 0 1 {name=l72 lab=VDDA}
T {same as the set side} 2810 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -100 0 0 {name=MRESETBUFFER2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -130 0 1 {name=l73 lab=RESET_B}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l74 lab=DECIDEN_B}
C {devices/lab_pin.sym} 2760 -70 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 2760 -100 0 1 {name=l76 lab=VSSA}
T {same as the set side} 2810 -110 0 0 0.2 0.2 {}
T {SR latch} 3000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -260 0 0 {name=MOUTPA W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -230 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 3020 -260 0 0 {name=l78 lab=SET_B}
C {devices/lab_pin.sym} 3060 -290 0 1 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 3060 -260 0 1 {name=l80 lab=VDDA}
T {SET_B falls when INP is above INN and sets OUT. 2 um: OUT falls only after OUTB rises} 3110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -260 0 0 {name=MOUTPB W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -230 0 1 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 3320 -260 0 0 {name=l82 lab=OUTB}
C {devices/lab_pin.sym} 3360 -290 0 1 {name=l83 lab=VDDA}
C {devices/lab_pin.sym} 3360 -260 0 1 {name=l84 lab=VDDA}
T {same as MOUTPA} 3410 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -100 0 0 {name=MOUTNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -130 0 1 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l86 lab=SET_B}
C {devices/lab_pin.sym} 3060 -70 0 1 {name=l87 lab=OUTSTACK}
C {devices/lab_pin.sym} 3060 -100 0 1 {name=l88 lab=VSSA}
T {stacked pair, as wide as the pfets} 3110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 40 0 0 {name=MOUTNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 10 0 1 {name=l89 lab=OUTSTACK}
C {devices/lab_pin.sym} 3020 40 0 0 {name=l90 lab=OUTB}
C {devices/lab_pin.sym} 3060 70 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 3060 40 0 1 {name=l92 lab=VSSA}
T {stacked pair, as wide as the pfets} 3110 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -260 0 0 {name=MOUTBPA W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -230 0 1 {name=l93 lab=OUTB}
C {devices/lab_pin.sym} 3620 -260 0 0 {name=l94 lab=RESET_B}
C {devices/lab_pin.sym} 3660 -290 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 3660 -260 0 1 {name=l96 lab=VDDA}
T {mirror of the OUT gate} 3710 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -260 0 0 {name=MOUTBPB W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3960 -230 0 1 {name=l97 lab=OUTB}
C {devices/lab_pin.sym} 3920 -260 0 0 {name=l98 lab=OUT}
C {devices/lab_pin.sym} 3960 -290 0 1 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 3960 -260 0 1 {name=l100 lab=VDDA}
T {mirror of the OUT gate} 4010 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -100 0 0 {name=MOUTBNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -130 0 1 {name=l101 lab=OUTB}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l102 lab=RESET_B}
C {devices/lab_pin.sym} 3660 -70 0 1 {name=l103 lab=OUTBSTACK}
C {devices/lab_pin.sym} 3660 -100 0 1 {name=l104 lab=VSSA}
T {mirror of the OUT gate} 3710 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 40 0 0 {name=MOUTBNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 10 0 1 {name=l105 lab=OUTBSTACK}
C {devices/lab_pin.sym} 3620 40 0 0 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 3660 70 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 3660 40 0 1 {name=l108 lab=VSSA}
T {mirror of the OUT gate} 3710 30 0 0 0.2 0.2 {}
