v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch  reference ladder, 128 segments} 0 -500 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VREFH}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VREFL}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=T[128:0]}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSSA}
T {Segments} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 40 -200 0 0 {name=R[127:0] W=5.73 L=1 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 40 -230 0 1 {name=l1 lab=T[128:1]}
C {devices/lab_pin.sym} 40 -170 0 1 {name=l2 lab=T[127:0]}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSSA}
T {32 ohm each in four strips, 4.1 kohm in all, 120 uA: a mid-ladder tap sees 1 kohm, a quarter of the first cut's} 110 -210 0 0 0.2 0.2 {}
T {End switches} 400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MTOP W=150 L=0.18 nf=30 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l4 lab=T[128]}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l5 lab=PD_DELAYED}
C {devices/lab_pin.sym} 460 -230 0 1 {name=l6 lab=VREFH}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l7 lab=VDDA}
T {3 mm: 3 ohm at ss_cold, so the 120 uA drop stays under 0.4 mV} 510 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=MBOTTOM W=120 L=0.18 nf=24 mult=15 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l8 lab=VREFL}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l9 lab=PD_B}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l10 lab=T[0]}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l11 lab=VSSA}
T {lvt, 1.8 mm: 3 ohm at ss_cold with Vsb = 0.75 V. L = 0.18 cuts its power-down leakage 5x} 510 -50 0 0 0.2 0.2 {}
T {Power-down drive} 900 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -200 0 0 {name=MINVP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l12 lab=PD_B}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l13 lab=PD}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l15 lab=VDDA}
T {hvt: off for the whole power-down, so its leakage counts} 1010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -120 0 0 {name=MINVN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l16 lab=PD_B}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l17 lab=PD}
C {devices/lab_pin.sym} 960 -90 0 1 {name=l18 lab=VSSA}
C {devices/lab_pin.sym} 960 -120 0 1 {name=l19 lab=VSSA}
T {turns the 1.8 mm bottom switch off within a few ns} 1010 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MINVP2 W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l20 lab=PD_DELAYED}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l21 lab=PD_B}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l23 lab=VDDA}
T {turns the 3 mm top switch off within a few ns} 1310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -120 0 0 {name=MINVN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l24 lab=PD_DELAYED}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l25 lab=PD_B}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l27 lab=VSSA}
T {turns the top switch on at release} 1310 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=MPULL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 10 0 1 {name=l28 lab=T[0]}
C {devices/lab_pin.sym} 920 40 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 960 70 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 960 40 0 1 {name=l31 lab=VSSA}
T {small: only discharges the opened ladder} 1010 30 0 0 0.2 0.2 {}
