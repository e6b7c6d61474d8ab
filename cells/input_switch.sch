v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_switch.sch  input and calibration switches of one preamp} 0 -500 0 0 0.4 0.4 {}
T {Every pfet_01v8 has L = 0.18 um: off at ff and 100 C, one of minimum length leaks 92 nA/um and one of 0.18 um 2.8 nA/um, for 8 % less drive} 0 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CALP}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=CALN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=CAL}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VGATE}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VSSA}
T {Series gates} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -200 0 0 {name=MSERIESP W=60 L=0.5 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VGATE}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l3 lab=INP}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l4 lab=VSSA}
T {thick oxide on the boosted gate: 57 to 80 ohm over 0.75 to 1.25 V at ss_cold with about 130 fF on the input, a fifth of an lvt pfet's} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 0 0 0 {name=MSERIESN W=60 L=0.5 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l6 lab=VGATE}
C {devices/lab_pin.sym} 60 30 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 60 0 0 1 {name=l8 lab=VSSA}
T {same as the INP gate} 110 -10 0 0 0.2 0.2 {}
T {Calibration gates} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -200 0 0 {name=MCALPN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l10 lab=CAL_D}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l11 lab=CALP}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l12 lab=VSSA}
T {small: passes a static ladder tap} 710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -60 0 0 {name=MCALPP W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l13 lab=CALP}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l14 lab=CAL_B}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l16 lab=VDDA}
T {settles OUTP on the tap within a few ns at ss_cold} 710 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 100 0 0 {name=MCALNN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 620 100 0 0 {name=l18 lab=CAL_D}
C {devices/lab_pin.sym} 660 130 0 1 {name=l19 lab=CALN}
C {devices/lab_pin.sym} 660 100 0 1 {name=l20 lab=VSSA}
T {same as the CALP gate} 710 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 0 0 {name=MCALNP W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l21 lab=CALN}
C {devices/lab_pin.sym} 620 240 0 0 {name=l22 lab=CAL_B}
C {devices/lab_pin.sym} 660 270 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 660 240 0 1 {name=l24 lab=VDDA}
T {same as the CALP gate} 710 230 0 0 0.2 0.2 {}
T {Mode drivers} 1200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MINVP1 W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l26 lab=CAL}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l27 lab=CAL_B}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l28 lab=VDDA}
T {only switches the mode} 1310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -60 0 0 {name=MINVN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l29 lab=CAL_B}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l30 lab=CAL}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l32 lab=VSSA}
T {only switches the mode} 1310 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -200 0 0 {name=MINVP2 W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l34 lab=CAL_B}
C {devices/lab_pin.sym} 1560 -170 0 1 {name=l35 lab=CAL_D}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l36 lab=VDDA}
T {only switches the mode} 1610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -60 0 0 {name=MINVN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l37 lab=CAL_D}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l38 lab=CAL_B}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1560 -60 0 1 {name=l40 lab=VSSA}
T {only switches the mode} 1610 -70 0 0 0.2 0.2 {}
