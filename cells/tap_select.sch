v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_select.sch  one-hot reference tap multiplexer} 0 -500 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=TP[15:0]}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=TN[15:0]}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=SEL[15:0]}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=REFP}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=REFN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSSA}
T {REFP gates} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -200 0 0 {name=MPOSN[15:0] W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l1 lab=REFP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=SEL[15:0]}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l3 lab=TP[15:0]}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l4 lab=VSSA}
T {small: conducts only at the low end of the ladder, widened with the pfet} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -60 0 0 {name=MPOSP[15:0] W=12 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l5 lab=REFP}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l6 lab=SEL_B[15:0]}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l7 lab=TP[15:0]}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l8 lab=VDDA}
T {carries mid-ladder at ss_cold, twice the first cut's width so that the gate's resistance falls with the ladder's. Four fingers in pairs share their drains} 110 -70 0 0 0.2 0.2 {}
T {REFN gates} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -200 0 0 {name=MNEGN[15:0] W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l9 lab=REFN}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l10 lab=SEL[15:0]}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l11 lab=TN[15:0]}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l12 lab=VSSA}
T {same as the REFP gate} 710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -60 0 0 {name=MNEGP[15:0] W=12 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l13 lab=REFN}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l14 lab=SEL_B[15:0]}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l15 lab=TN[15:0]}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l16 lab=VDDA}
T {same as the REFP gate} 710 -70 0 0 0.2 0.2 {}
T {Select complements} 1200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MINVP[15:0] W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l17 lab=SEL_B[15:0]}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l18 lab=SEL[15:0]}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l20 lab=VDDA}
T {small inverter, one for each select line} 1310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -60 0 0 {name=MINVN[15:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l21 lab=SEL_B[15:0]}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l22 lab=SEL[15:0]}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l24 lab=VSSA}
T {half the pfet width} 1310 -70 0 0 0.2 0.2 {}
