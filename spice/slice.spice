* ==============================================================================
* slice.spice  one calibrated preamp with its four comparators
* ==============================================================================

* ------------------------------------------------------------------------------
* Drawn slice
* ------------------------------------------------------------------------------
* The layout of every interior slice.  Only P3 simulates its extracted netlist:
* extracting all seven interior slices more than doubled each whole-converter
* run.  The others use slice_schematic.

.subckt slice VINP VINN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN THERM3 THERM2 THERM1 THERM0 VDDA VSSA
xbody VINP VINN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN THERM3 THERM2 THERM1 THERM0 VDDA VSSA
+ INP INN REFP REFN CP3 CP2 CP1 CP0 CN3 CN2 CN1 CN0
+ slice_body
.ends slice

* ------------------------------------------------------------------------------
* Schematic stand-in
* ------------------------------------------------------------------------------

.subckt slice_schematic VINP VINN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN THERM3 THERM2 THERM1 THERM0 VDDA VSSA
xbody VINP VINN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN THERM3 THERM2 THERM1 THERM0 VDDA VSSA
+ INP INN REFP REFN CP3 CP2 CP1 CP0 CN3 CN2 CN1 CN0
+ slice_body

* Wire loads from the drawn slice's capacitance-only extraction, each net's
* total with its couplings taken to VSSA
cwire_vinp   VINP   VSSA 30.2f
cwire_vinn   VINN   VSSA 30.4f
cwire_inp    INP    VSSA 29.1f
cwire_inn    INN    VSSA 29.3f
cwire_refp   REFP   VSSA 103f
cwire_refn   REFN   VSSA 103f
cwire_outp   OUTP   VSSA 40.6f
cwire_outn   OUTN   VSSA 40.9f
cwire_bp     BP     VSSA 2.8f
cwire_bn     BN     VSSA 3.1f
cwire_cp0    CP0    VSSA 9.0f
cwire_cn0    CN0    VSSA 9.2f
cwire_cp1    CP1    VSSA 7.0f
cwire_cn1    CN1    VSSA 7.0f
cwire_cp2    CP2    VSSA 6.9f
cwire_cn2    CN2    VSSA 6.9f
cwire_cp3    CP3    VSSA 6.2f
cwire_cn3    CN3    VSSA 6.3f
cwire_th0    THERM0 VSSA 4.4f
cwire_th1    THERM1 VSSA 4.4f
cwire_th2    THERM2 VSSA 4.5f
cwire_th3    THERM3 VSSA 4.4f
cwire_clkc   CLKC   VSSA 30f
cwire_vtail  VTAIL  VSSA 37f
cwire_cal    CAL    VSSA 15f
cwire_vgate  VGATE  VSSA 28f
cwire_pd     PD     VSSA 17f
cwire_calp   CALP   VSSA 8.7f
cwire_caln   CALN   VSSA 9.5f
.ends slice_schematic

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

.subckt slice_body VINP VINN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN THERM3 THERM2 THERM1 THERM0 VDDA VSSA
+ INP INN REFP REFN CP3 CP2 CP1 CP0 CN3 CN2 CN1 CN0

* Front end

xswitch VINP VINN CALP CALN CAL VGATE INP INN VDDA VSSA input_switch
xtaps TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ REFP REFN VDDA VSSA tap_select
xpreamp INP INN REFP REFN OUTP OUTN VTAIL PD VDDA VSSA preamp

* Interpolation and comparators

xstring OUTP OUTN BP BN CP3 CP2 CP1 CP0 CN3 CN2 CN1 CN0 VSSA interp_string
xcomp0 CP0 CN0 CLKC THERM0 THERMB0 VDDA VSSA comparator
xcomp1 CP1 CN1 CLKC THERM1 THERMB1 VDDA VSSA comparator
xcomp2 CP2 CN2 CLKC THERM2 THERMB2 VDDA VSSA comparator
xcomp3 CP3 CN3 CLKC THERM3 THERMB3 VDDA VSSA comparator

.ends slice_body
