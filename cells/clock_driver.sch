v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_driver.sch  gated clock tree for comparators and logic} 0 -500 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=CLKC}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=CLKL}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSSA}
T {Power-down gate} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -260 0 0 {name=MENABLEP W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l1 lab=RUN}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 60 -290 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 60 -260 0 1 {name=l4 lab=VDDA}
T {static, minimum size} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -100 0 0 {name=MENABLEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l5 lab=RUN}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l8 lab=VSSA}
T {static, minimum size} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -260 0 0 {name=MGATEPA W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l9 lab=GATED_B}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 360 -290 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l12 lab=VDDA}
T {NAND of CLK and RUN: GATED_B stays high in power-down} 410 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -260 0 0 {name=MGATEPB W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l13 lab=GATED_B}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l14 lab=RUN}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l16 lab=VDDA}
T {holds GATED_B high in power-down} 710 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -100 0 0 {name=MGATENA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l17 lab=GATED_B}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l19 lab=GATESTACK}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l20 lab=VSSA}
T {stacked pair, twice the unit width} 410 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 0 {name=MGATENB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 10 0 1 {name=l21 lab=GATESTACK}
C {devices/lab_pin.sym} 320 40 0 0 {name=l22 lab=RUN}
C {devices/lab_pin.sym} 360 70 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 360 40 0 1 {name=l24 lab=VSSA}
T {stacked pair, twice the unit width} 410 30 0 0 0.2 0.2 {}
T {Comparator branch} 900 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -260 0 0 {name=MCOMP1P W=3 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l25 lab=COMP1}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l26 lab=GATED_B}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l28 lab=VDDA}
T {first stage of a taper of 4} 1010 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=MCOMP1N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l29 lab=COMP1}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l30 lab=GATED_B}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l32 lab=VSSA}
T {first stage of a taper of 4} 1010 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -260 0 0 {name=MCOMP2P W=12 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l33 lab=COMP2}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l34 lab=COMP1}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l36 lab=VDDA}
T {second stage} 1310 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=MCOMP2N W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l37 lab=COMP2}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l38 lab=COMP1}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l40 lab=VSSA}
T {second stage} 1310 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -260 0 0 {name=MCOMP3P W=72 L=0.18 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l41 lab=CLKC}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l42 lab=COMP2}
C {devices/lab_pin.sym} 1560 -290 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l44 lab=VDDA}
T {31 comparators at 10.4 fF and 100 fF of wire: 110 ps rise} 1610 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -100 0 0 {name=MCOMP3N W=24 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l45 lab=CLKC}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l46 lab=COMP2}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l48 lab=VSSA}
T {holds CLKC low, the comparators in reset} 1610 -110 0 0 0.2 0.2 {}
T {Logic branch} 1900 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -260 0 0 {name=MLOGICP W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -230 0 1 {name=l49 lab=CLKL}
C {devices/lab_pin.sym} 1920 -260 0 0 {name=l50 lab=GATED_B}
C {devices/lab_pin.sym} 1960 -290 0 1 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 1960 -260 0 1 {name=l52 lab=VDDA}
T {one bridge inverter as the load} 2010 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -100 0 0 {name=MLOGICN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l53 lab=CLKL}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l54 lab=GATED_B}
C {devices/lab_pin.sym} 1960 -70 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1960 -100 0 1 {name=l56 lab=VSSA}
T {one bridge inverter as the load} 2010 -110 0 0 0.2 0.2 {}
