v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch  four-input preamp on crossed lvt pairs} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=REFP}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=REFN}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=VTAIL}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=VSSA}
T {Pair A: INP against REFP} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 W=72 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL_A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W/L 240 at twice the first cut's current keeps gm/Id near 16. L 0.30: at L 0.25 the lvt threshold rises by 33 mV and the tail node falls to 0.11 V at a 0.75 V input at ss_cold; here it keeps 0.136 V} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MA2 W=72 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=REFP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=TAIL_A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {matched to MA1} 60 190 0 0 0.2 0.2 {}
T {Pair B: INN against REFN, drains crossed} 700 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MB1 W=72 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=TAIL_B}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSSA}
T {matched to MA1} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=MB2 W=72 L=0.30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l14 lab=REFN}
C {devices/lab_pin.sym} 720 230 0 1 {name=l15 lab=TAIL_B}
C {devices/lab_pin.sym} 720 200 0 1 {name=l16 lab=VSSA}
T {matched to MA1} 760 190 0 0 0.2 0.2 {}
T {Tails} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MTA W=80 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l17 lab=TAIL_A}
C {devices/lab_pin.sym} -20 450 0 0 {name=l18 lab=VTAIL}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 20 450 0 1 {name=l20 lab=VSSA}
T {W/L 160 keeps Vdsat near 0.1 V; twice the gain loop's 40 x 0.5 mirror unit} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MTB W=80 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l21 lab=TAIL_B}
C {devices/lab_pin.sym} 680 450 0 0 {name=l22 lab=VTAIL}
C {devices/lab_pin.sym} 720 480 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 720 450 0 1 {name=l24 lab=VSSA}
T {same as MTA} 760 440 0 0 0.2 0.2 {}
T {Loads} 1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RP W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l27 lab=VSSA}
T {1.65 kohm at tt, R_L: two 3.3 kohm units, so the network's impedance is half the first cut's} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RN W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=VSSA}
T {same as RP} 1460 190 0 0 0.2 0.2 {}
T {Power-down} 1400 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l31 lab=VTAIL}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l34 lab=VSSA}
T {one of eleven pull-downs on VTAIL; minimum size keeps its leakage low} 1460 440 0 0 0.2 0.2 {}
T {Neutralisation} 2000 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CNEUTP model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l35 lab=REFP}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l36 lab=OUTN}
T {30 fF from REFP to OUTN cancels the charge that OUTP's swing and the tail's pushes through MA2 into REFP, which moved it by up to 0.9 LSB at the decision near Nyquist; sized from that disturbance at every corner} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CNEUTN model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l37 lab=REFN}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l38 lab=OUTP}
T {same for MB2} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CNEUTINP model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l39 lab=INP}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l40 lab=OUTP}
T {16 fF from INP to OUTP cancels most of MA1's Miller charge, whose change with the input level made the input delay depend on it} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CNEUTINN model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l41 lab=INN}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l42 lab=OUTN}
T {same for MB1} 2060 590 0 0 0.2 0.2 {}
