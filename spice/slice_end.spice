* ==============================================================================
* slice_end.spice  top calibrated preamp with its half string
* ==============================================================================
* Wire capacitors marked "wire" are estimated wire loads, not extracted.

.subckt slice_end VINP VINN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN THERM1 THERM0 VDDA VSSA

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

xswitch VINP VINN CALP CALN CAL VGATE INP INN VDDA VSSA input_switch
xtaps TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ REFP REFN VDDA VSSA tap_select
xpreamp INP INN REFP REFN OUTP OUTN VTAIL PD VDDA VSSA preamp

* ------------------------------------------------------------------------------
* Half string to the top dummy and comparators T30, T31
* ------------------------------------------------------------------------------

xstring OUTP OUTN BP BN CP1 CP0 CN1 CN0 VSSA half_string
xcomp0 CP0 CN0 CLKC THERM0 THERMB0 VDDA VSSA comparator
xcomp1 CP1 CN1 CLKC THERM1 THERMB1 VDDA VSSA comparator

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cwire_inp   INP    VSSA 10f
cwire_inn   INN    VSSA 10f
cwire_refp  REFP   VSSA 20f
cwire_refn  REFN   VSSA 20f
cwire_outp  OUTP   VSSA 10f
cwire_outn  OUTN   VSSA 10f
cwire_cp0   CP0    VSSA 5f
cwire_cn0   CN0    VSSA 5f
cwire_cp1   CP1    VSSA 5f
cwire_cn1   CN1    VSSA 5f
cwire_th0   THERM0 VSSA 5f
cwire_th1   THERM1 VSSA 5f
.ends slice_end
