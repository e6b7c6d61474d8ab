v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half_string.sch  end interpolation string, two segments a side} 0 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=BN}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=TP[1:0]}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=TN[1:0]}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSSA}
T {Segments} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 40 -200 0 0 {name=RSEGP[1:0] W=0.35 L=17.1 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 40 -230 0 1 {name=l1 lab=BP,STRINGP}
C {devices/lab_pin.sym} 40 -170 0 1 {name=l2 lab=STRINGP,AP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSSA}
T {same segment as the interior strings} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 -40 0 0 {name=RSEGN[1:0] W=0.35 L=17.1 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 40 -70 0 1 {name=l4 lab=BN,STRINGN}
C {devices/lab_pin.sym} 40 -10 0 1 {name=l5 lab=STRINGN,AN}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l6 lab=VSSA}
T {same as the P side} 110 -50 0 0 0.2 0.2 {}
T {Delay-matching resistors} 500 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 540 -200 0 0 {name=RDIRECTP W=0.35 L=38.94 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l7 lab=AP}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l8 lab=TP[0]}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l9 lab=VSSA}
T {20 kohm, delay matched to the interior midpoints} 610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -40 0 0 {name=RDIRECTN W=0.35 L=38.94 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l10 lab=AN}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l11 lab=TN[0]}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l12 lab=VSSA}
T {same as the P side} 610 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -200 0 0 {name=RMIDP W=0.35 L=32.0 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l13 lab=STRINGP}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l14 lab=TP[1]}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l15 lab=VSSA}
T {16.5 kohm, delay matched to the interior midpoints} 1010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -40 0 0 {name=RMIDN W=0.35 L=32.0 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l16 lab=STRINGN}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l17 lab=TN[1]}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l18 lab=VSSA}
T {same as the P side} 1010 -50 0 0 0.2 0.2 {}
