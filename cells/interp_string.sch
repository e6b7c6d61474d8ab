v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_string.sch  interpolation by 4 between two preamps} 0 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=BN}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=TP[3:0]}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=TN[3:0]}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSSA}
T {Segments} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 40 -200 0 0 {name=RSEGP[3:0] W=0.35 L=17.1 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 40 -230 0 1 {name=l1 lab=BP,STRINGP[3],TP[2],STRINGP[1]}
C {devices/lab_pin.sym} 40 -170 0 1 {name=l2 lab=STRINGP[3],TP[2],STRINGP[1],AP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSSA}
T {9 kohm in two parallel strips, 5.5 R_L: averaging stays near 5 percent at half the first cut's impedance} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 -40 0 0 {name=RSEGN[3:0] W=0.35 L=17.1 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 40 -70 0 1 {name=l4 lab=BN,STRINGN[3],TN[2],STRINGN[1]}
C {devices/lab_pin.sym} 40 -10 0 1 {name=l5 lab=STRINGN[3],TN[2],STRINGN[1],AN}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l6 lab=VSSA}
T {same as the P side} 110 -50 0 0 0.2 0.2 {}
T {Delay-matching resistors} 500 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 540 -200 0 0 {name=RDIRECTP W=0.35 L=30.9 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l7 lab=AP}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l8 lab=TP[0]}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l9 lab=VSSA}
T {15.7 kohm, not the 8.3 kohm of equal Thevenin resistance: each tap also charges its neighbours' comparators through the string, so the delays are matched instead, with the drawn slice's wiring, which puts about 2 fF more on the direct tap's comparator than on the others} 610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -40 0 0 {name=RDIRECTN W=0.35 L=30.9 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l10 lab=AN}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l11 lab=TN[0]}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l12 lab=VSSA}
T {same as the P side} 610 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -200 0 0 {name=RQUARTERP[1:0] W=0.35 L=8.78 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l13 lab=STRINGP[3],STRINGP[1]}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l14 lab=TP[3],TP[1]}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l15 lab=VSSA}
T {4.9 kohm, delay matched to the midpoint} 1010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -40 0 0 {name=RQUARTERN[1:0] W=0.35 L=8.78 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l16 lab=STRINGN[3],STRINGN[1]}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l17 lab=TN[3],TN[1]}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l18 lab=VSSA}
T {same as the P side} 1010 -50 0 0 0.2 0.2 {}
