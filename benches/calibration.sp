calibration bench: residual preamp offset after calibration
* ==============================================================================
* calibration.sp  each preamp's own comparator probed after calibration
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* After calibration the input climbs through each preamp's threshold in turn,
* 1.5 mV a clock over 13 clocks, so a crossing is known to 0.75 mV.  Preamp m
* sits at (4m - 14) LSB.

.param vdd        = 1.8
.param vcm        = 1.0
.param lsb        = 31.25m
.param t_reset    = 38.5n
.param t_probe    = 918.5n
.param t_window   = 70n
.param t_span     = 65n
.param v_half     = 9.75m
.param t_trims    = {t_probe}
.param t_stop     = {t_probe + 8*t_window + 10n}
.csparam t_probe  = {t_probe}
.csparam t_window = {t_window}
.csparam t_span   = {t_span}
.csparam lsb      = {lsb}
.csparam vdd      = {vdd}

* ------------------------------------------------------------------------------
* Supply, input and controls
* ------------------------------------------------------------------------------

vsupply  supply  0       pwl(0 0 1n 0 11n {vdd})
rsupply  supply  vdda    1
vdiff    diff    0       pwl(0 0 200n 0 {t_probe} {-14*lsb-v_half}
+ {t_probe+0*t_window+t_span} {-14*lsb+v_half} {t_probe+1*t_window} {-10*lsb-v_half}
+ {t_probe+1*t_window+t_span} {-10*lsb+v_half} {t_probe+2*t_window} { -6*lsb-v_half}
+ {t_probe+2*t_window+t_span} { -6*lsb+v_half} {t_probe+3*t_window} { -2*lsb-v_half}
+ {t_probe+3*t_window+t_span} { -2*lsb+v_half} {t_probe+4*t_window} {  2*lsb-v_half}
+ {t_probe+4*t_window+t_span} {  2*lsb+v_half} {t_probe+5*t_window} {  6*lsb-v_half}
+ {t_probe+5*t_window+t_span} {  6*lsb+v_half} {t_probe+6*t_window} { 10*lsb-v_half}
+ {t_probe+6*t_window+t_span} { 10*lsb+v_half} {t_probe+7*t_window} { 14*lsb-v_half}
+ {t_probe+7*t_window+t_span} { 14*lsb+v_half})
vreset   rst_s   0       pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s    0       0
vstart   start_s 0       {vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(xflash.therm2) v(xflash.therm6) v(xflash.therm10) v(xflash.therm14)
+ v(xflash.therm18) v(xflash.therm22) v(xflash.therm26) v(xflash.therm30) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
print t_probe t_window t_span lsb vdd > schedule.txt
linearize v(diff) v(clk) v(xflash.therm2) v(xflash.therm6) v(xflash.therm10) v(xflash.therm14)
+ v(xflash.therm18) v(xflash.therm22) v(xflash.therm26) v(xflash.therm30)
wrdata calibration.txt v(diff) v(clk) v(xflash.therm2) v(xflash.therm6) v(xflash.therm10)
+ v(xflash.therm14) v(xflash.therm18) v(xflash.therm22) v(xflash.therm26) v(xflash.therm30)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
