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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL_A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W/L 114 for gm/Id near 16, so the 0.75 V input keeps the tail node above 0.13 V at ss_cold} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MA2 W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=REFP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=TAIL_A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {matched to MA1} 60 190 0 0 0.2 0.2 {}
T {Pair B: INN against REFN, drains crossed} 700 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MB1 W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=TAIL_B}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSSA}
T {matched to MA1} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=MB2 W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l14 lab=REFN}
C {devices/lab_pin.sym} 720 230 0 1 {name=l15 lab=TAIL_B}
C {devices/lab_pin.sym} 720 200 0 1 {name=l16 lab=VSSA}
T {matched to MA1} 760 190 0 0 0.2 0.2 {}
T {Tails} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MTA W=40 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l17 lab=TAIL_A}
C {devices/lab_pin.sym} -20 450 0 0 {name=l18 lab=VTAIL}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 20 450 0 1 {name=l20 lab=VSSA}
T {W/L 80 keeps Vdsat near 0.1 V; same unit as the gain loop's mirror diode} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MTB W=40 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l21 lab=TAIL_B}
C {devices/lab_pin.sym} 680 450 0 0 {name=l22 lab=VTAIL}
C {devices/lab_pin.sym} 720 480 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 720 450 0 1 {name=l24 lab=VSSA}
T {same as MTA} 760 440 0 0 0.2 0.2 {}
T {Loads} 1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RP W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l27 lab=VSSA}
T {3.3 kohm at tt, R_L} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RN W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=VSSA}
T {3.3 kohm at tt, R_L} 1460 190 0 0 0.2 0.2 {}
T {Power-down} 1400 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l31 lab=VTAIL}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l34 lab=VSSA}
T {one of eleven pull-downs on VTAIL; minimum size keeps its leakage low} 1460 440 0 0 0.2 0.2 {}
