* ==============================================================================
* dummy_top.spice  top dummy preamp on fixed reference taps
* ==============================================================================
* Wire capacitors marked "wire" are estimated wire loads, not extracted.

.subckt dummy_top VINP VINN REFP REFN CALP CALN CAL VGATE VTAIL PD OUTP OUTN VDDA VSSA

xswitch VINP VINN CALP CALN CAL VGATE INP INN VDDA VSSA input_switch
xpreamp INP INN REFP REFN OUTP OUTN VTAIL PD VDDA VSSA preamp

cwire_inp   INP    VSSA 10f
cwire_inn   INN    VSSA 10f
cwire_refp  REFP   VSSA 20f
cwire_refn  REFN   VSSA 20f
cwire_outp  OUTP   VSSA 10f
cwire_outn  OUTN   VSSA 10f
.ends dummy_top
