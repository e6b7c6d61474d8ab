v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  IBIAS input switch and NBIAS diode} 0 -260 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=NBIAS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=VSSA}
T {Input switch} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=NBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {lvt, to pass 20 uA at ss_cold; no PMOS, since IBIAS sits above VDDA in PD} 60 -10 0 0 0.2 0.2 {}
T {Diode, two units of the mirror} 700 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MD1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=NBIAS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=NBIAS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSSA}
T {W=4 L=1 unit, 10 uA; small, so NBIAS starts fast} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MD2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 720 230 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 720 200 0 1 {name=l12 lab=VSSA}
T {second unit} 760 190 0 0 0.2 0.2 {}
T {Power-down} 1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=NBIAS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSSA}
T {pulls NBIAS to VSSA} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MIP W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l17 lab=PD_B}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l20 lab=VDDA}
T {inverter for the switch gate} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l21 lab=PD_B}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l24 lab=VSSA}
T {inverter} 1460 440 0 0 0.2 0.2 {}
