* ==============================================================================
* dummy_bottom.spice  bottom dummy preamp, half string and T1
* ==============================================================================
* Wire capacitors marked "wire" are estimated wire loads, not extracted.
* The references are fixed taps, so the dummy has no tap_select.  The half
* string's direct tap at the dummy is left open, since no comparator sits at
* -16 LSB.

.subckt dummy_bottom VINP VINN REFP REFN CALP CALN CAL VGATE VTAIL PD CLKC OUTP OUTN BP BN
+ THERM0 VDDA VSSA

xswitch VINP VINN CALP CALN CAL VGATE INP INN VDDA VSSA input_switch
xpreamp INP INN REFP REFN OUTP OUTN VTAIL PD VDDA VSSA preamp
xstring OUTP OUTN BP BN CP1 CP0 CN1 CN0 VSSA half_string
xcomp0 CP1 CN1 CLKC THERM0 THERMB0 VDDA VSSA comparator

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cwire_inp   INP    VSSA 10f
cwire_inn   INN    VSSA 10f
cwire_refp  REFP   VSSA 20f
cwire_refn  REFN   VSSA 20f
cwire_outp  OUTP   VSSA 10f
cwire_outn  OUTN   VSSA 10f
cwire_cp1   CP1    VSSA 5f
cwire_cn1   CN1    VSSA 5f
cwire_th0   THERM0 VSSA 5f
.ends dummy_bottom
