calibration bench: residual preamp offset after calibration
* ==============================================================================
* calibration.sp  each preamp's own comparator probed after calibration
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* After calibration the input steps through each preamp's threshold in turn,
* 12 levels 1.5 mV apart, so a crossing is known to 0.75 mV.  Each level is
* set 0.5 ns after a clock edge and held for the whole clock, so the
* decision at the next edge sees it settled and the probe adds no delay.
* A window opens with two clocks at its lowest level to settle the jump from
* the previous preamp.  Preamp m sits at (4m - 14) LSB.

.param vdd        = 1.8
.param vcm        = 1.0
.param lsb        = 31.25m
.param t_reset    = 18.5n
.param t_probe    = 471.5n
.param t_window   = 70n
.param v_step     = 1.5m
.param v_low      = -8.25m
.param t_trims    = {t_probe}
.param t_stop     = {t_probe + 8*t_window + 5n}
.csparam t_probe  = {t_probe}
.csparam t_window = {t_window}
.csparam lsb      = {lsb}
.csparam vdd      = {vdd}

* ------------------------------------------------------------------------------
* Supply, input and controls
* ------------------------------------------------------------------------------

vsupply  supply  0       pwl(0 0 1n 0 11n {vdd})
rsupply  supply  vdda    1
vreset   rst_s   0       pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s    0       0
vstart   start_s 0       {vdd}

* Staircase of the probe windows
vdiff    diff    0       pwl(0 0 200n 0 {t_probe-10n} {-14*lsb+v_low}
+ {t_probe+0*t_window+0*5n} {-14*lsb+v_low+0*v_step}
+ {t_probe+0*t_window+3*5n-100p} {-14*lsb+v_low+0*v_step} {t_probe+0*t_window+3*5n} {-14*lsb+v_low+1*v_step}
+ {t_probe+0*t_window+4*5n-100p} {-14*lsb+v_low+1*v_step} {t_probe+0*t_window+4*5n} {-14*lsb+v_low+2*v_step}
+ {t_probe+0*t_window+5*5n-100p} {-14*lsb+v_low+2*v_step} {t_probe+0*t_window+5*5n} {-14*lsb+v_low+3*v_step}
+ {t_probe+0*t_window+6*5n-100p} {-14*lsb+v_low+3*v_step} {t_probe+0*t_window+6*5n} {-14*lsb+v_low+4*v_step}
+ {t_probe+0*t_window+7*5n-100p} {-14*lsb+v_low+4*v_step} {t_probe+0*t_window+7*5n} {-14*lsb+v_low+5*v_step}
+ {t_probe+0*t_window+8*5n-100p} {-14*lsb+v_low+5*v_step} {t_probe+0*t_window+8*5n} {-14*lsb+v_low+6*v_step}
+ {t_probe+0*t_window+9*5n-100p} {-14*lsb+v_low+6*v_step} {t_probe+0*t_window+9*5n} {-14*lsb+v_low+7*v_step}
+ {t_probe+0*t_window+10*5n-100p} {-14*lsb+v_low+7*v_step} {t_probe+0*t_window+10*5n} {-14*lsb+v_low+8*v_step}
+ {t_probe+0*t_window+11*5n-100p} {-14*lsb+v_low+8*v_step} {t_probe+0*t_window+11*5n} {-14*lsb+v_low+9*v_step}
+ {t_probe+0*t_window+12*5n-100p} {-14*lsb+v_low+9*v_step} {t_probe+0*t_window+12*5n} {-14*lsb+v_low+10*v_step}
+ {t_probe+0*t_window+13*5n-100p} {-14*lsb+v_low+10*v_step} {t_probe+0*t_window+13*5n} {-14*lsb+v_low+11*v_step}
+ {t_probe+1*t_window-100p} {-14*lsb+v_low+11*v_step}
+ {t_probe+1*t_window+0*5n} {-10*lsb+v_low+0*v_step}
+ {t_probe+1*t_window+3*5n-100p} {-10*lsb+v_low+0*v_step} {t_probe+1*t_window+3*5n} {-10*lsb+v_low+1*v_step}
+ {t_probe+1*t_window+4*5n-100p} {-10*lsb+v_low+1*v_step} {t_probe+1*t_window+4*5n} {-10*lsb+v_low+2*v_step}
+ {t_probe+1*t_window+5*5n-100p} {-10*lsb+v_low+2*v_step} {t_probe+1*t_window+5*5n} {-10*lsb+v_low+3*v_step}
+ {t_probe+1*t_window+6*5n-100p} {-10*lsb+v_low+3*v_step} {t_probe+1*t_window+6*5n} {-10*lsb+v_low+4*v_step}
+ {t_probe+1*t_window+7*5n-100p} {-10*lsb+v_low+4*v_step} {t_probe+1*t_window+7*5n} {-10*lsb+v_low+5*v_step}
+ {t_probe+1*t_window+8*5n-100p} {-10*lsb+v_low+5*v_step} {t_probe+1*t_window+8*5n} {-10*lsb+v_low+6*v_step}
+ {t_probe+1*t_window+9*5n-100p} {-10*lsb+v_low+6*v_step} {t_probe+1*t_window+9*5n} {-10*lsb+v_low+7*v_step}
+ {t_probe+1*t_window+10*5n-100p} {-10*lsb+v_low+7*v_step} {t_probe+1*t_window+10*5n} {-10*lsb+v_low+8*v_step}
+ {t_probe+1*t_window+11*5n-100p} {-10*lsb+v_low+8*v_step} {t_probe+1*t_window+11*5n} {-10*lsb+v_low+9*v_step}
+ {t_probe+1*t_window+12*5n-100p} {-10*lsb+v_low+9*v_step} {t_probe+1*t_window+12*5n} {-10*lsb+v_low+10*v_step}
+ {t_probe+1*t_window+13*5n-100p} {-10*lsb+v_low+10*v_step} {t_probe+1*t_window+13*5n} {-10*lsb+v_low+11*v_step}
+ {t_probe+2*t_window-100p} {-10*lsb+v_low+11*v_step}
+ {t_probe+2*t_window+0*5n} {-6*lsb+v_low+0*v_step}
+ {t_probe+2*t_window+3*5n-100p} {-6*lsb+v_low+0*v_step} {t_probe+2*t_window+3*5n} {-6*lsb+v_low+1*v_step}
+ {t_probe+2*t_window+4*5n-100p} {-6*lsb+v_low+1*v_step} {t_probe+2*t_window+4*5n} {-6*lsb+v_low+2*v_step}
+ {t_probe+2*t_window+5*5n-100p} {-6*lsb+v_low+2*v_step} {t_probe+2*t_window+5*5n} {-6*lsb+v_low+3*v_step}
+ {t_probe+2*t_window+6*5n-100p} {-6*lsb+v_low+3*v_step} {t_probe+2*t_window+6*5n} {-6*lsb+v_low+4*v_step}
+ {t_probe+2*t_window+7*5n-100p} {-6*lsb+v_low+4*v_step} {t_probe+2*t_window+7*5n} {-6*lsb+v_low+5*v_step}
+ {t_probe+2*t_window+8*5n-100p} {-6*lsb+v_low+5*v_step} {t_probe+2*t_window+8*5n} {-6*lsb+v_low+6*v_step}
+ {t_probe+2*t_window+9*5n-100p} {-6*lsb+v_low+6*v_step} {t_probe+2*t_window+9*5n} {-6*lsb+v_low+7*v_step}
+ {t_probe+2*t_window+10*5n-100p} {-6*lsb+v_low+7*v_step} {t_probe+2*t_window+10*5n} {-6*lsb+v_low+8*v_step}
+ {t_probe+2*t_window+11*5n-100p} {-6*lsb+v_low+8*v_step} {t_probe+2*t_window+11*5n} {-6*lsb+v_low+9*v_step}
+ {t_probe+2*t_window+12*5n-100p} {-6*lsb+v_low+9*v_step} {t_probe+2*t_window+12*5n} {-6*lsb+v_low+10*v_step}
+ {t_probe+2*t_window+13*5n-100p} {-6*lsb+v_low+10*v_step} {t_probe+2*t_window+13*5n} {-6*lsb+v_low+11*v_step}
+ {t_probe+3*t_window-100p} {-6*lsb+v_low+11*v_step}
+ {t_probe+3*t_window+0*5n} {-2*lsb+v_low+0*v_step}
+ {t_probe+3*t_window+3*5n-100p} {-2*lsb+v_low+0*v_step} {t_probe+3*t_window+3*5n} {-2*lsb+v_low+1*v_step}
+ {t_probe+3*t_window+4*5n-100p} {-2*lsb+v_low+1*v_step} {t_probe+3*t_window+4*5n} {-2*lsb+v_low+2*v_step}
+ {t_probe+3*t_window+5*5n-100p} {-2*lsb+v_low+2*v_step} {t_probe+3*t_window+5*5n} {-2*lsb+v_low+3*v_step}
+ {t_probe+3*t_window+6*5n-100p} {-2*lsb+v_low+3*v_step} {t_probe+3*t_window+6*5n} {-2*lsb+v_low+4*v_step}
+ {t_probe+3*t_window+7*5n-100p} {-2*lsb+v_low+4*v_step} {t_probe+3*t_window+7*5n} {-2*lsb+v_low+5*v_step}
+ {t_probe+3*t_window+8*5n-100p} {-2*lsb+v_low+5*v_step} {t_probe+3*t_window+8*5n} {-2*lsb+v_low+6*v_step}
+ {t_probe+3*t_window+9*5n-100p} {-2*lsb+v_low+6*v_step} {t_probe+3*t_window+9*5n} {-2*lsb+v_low+7*v_step}
+ {t_probe+3*t_window+10*5n-100p} {-2*lsb+v_low+7*v_step} {t_probe+3*t_window+10*5n} {-2*lsb+v_low+8*v_step}
+ {t_probe+3*t_window+11*5n-100p} {-2*lsb+v_low+8*v_step} {t_probe+3*t_window+11*5n} {-2*lsb+v_low+9*v_step}
+ {t_probe+3*t_window+12*5n-100p} {-2*lsb+v_low+9*v_step} {t_probe+3*t_window+12*5n} {-2*lsb+v_low+10*v_step}
+ {t_probe+3*t_window+13*5n-100p} {-2*lsb+v_low+10*v_step} {t_probe+3*t_window+13*5n} {-2*lsb+v_low+11*v_step}
+ {t_probe+4*t_window-100p} {-2*lsb+v_low+11*v_step}
+ {t_probe+4*t_window+0*5n} {2*lsb+v_low+0*v_step}
+ {t_probe+4*t_window+3*5n-100p} {2*lsb+v_low+0*v_step} {t_probe+4*t_window+3*5n} {2*lsb+v_low+1*v_step}
+ {t_probe+4*t_window+4*5n-100p} {2*lsb+v_low+1*v_step} {t_probe+4*t_window+4*5n} {2*lsb+v_low+2*v_step}
+ {t_probe+4*t_window+5*5n-100p} {2*lsb+v_low+2*v_step} {t_probe+4*t_window+5*5n} {2*lsb+v_low+3*v_step}
+ {t_probe+4*t_window+6*5n-100p} {2*lsb+v_low+3*v_step} {t_probe+4*t_window+6*5n} {2*lsb+v_low+4*v_step}
+ {t_probe+4*t_window+7*5n-100p} {2*lsb+v_low+4*v_step} {t_probe+4*t_window+7*5n} {2*lsb+v_low+5*v_step}
+ {t_probe+4*t_window+8*5n-100p} {2*lsb+v_low+5*v_step} {t_probe+4*t_window+8*5n} {2*lsb+v_low+6*v_step}
+ {t_probe+4*t_window+9*5n-100p} {2*lsb+v_low+6*v_step} {t_probe+4*t_window+9*5n} {2*lsb+v_low+7*v_step}
+ {t_probe+4*t_window+10*5n-100p} {2*lsb+v_low+7*v_step} {t_probe+4*t_window+10*5n} {2*lsb+v_low+8*v_step}
+ {t_probe+4*t_window+11*5n-100p} {2*lsb+v_low+8*v_step} {t_probe+4*t_window+11*5n} {2*lsb+v_low+9*v_step}
+ {t_probe+4*t_window+12*5n-100p} {2*lsb+v_low+9*v_step} {t_probe+4*t_window+12*5n} {2*lsb+v_low+10*v_step}
+ {t_probe+4*t_window+13*5n-100p} {2*lsb+v_low+10*v_step} {t_probe+4*t_window+13*5n} {2*lsb+v_low+11*v_step}
+ {t_probe+5*t_window-100p} {2*lsb+v_low+11*v_step}
+ {t_probe+5*t_window+0*5n} {6*lsb+v_low+0*v_step}
+ {t_probe+5*t_window+3*5n-100p} {6*lsb+v_low+0*v_step} {t_probe+5*t_window+3*5n} {6*lsb+v_low+1*v_step}
+ {t_probe+5*t_window+4*5n-100p} {6*lsb+v_low+1*v_step} {t_probe+5*t_window+4*5n} {6*lsb+v_low+2*v_step}
+ {t_probe+5*t_window+5*5n-100p} {6*lsb+v_low+2*v_step} {t_probe+5*t_window+5*5n} {6*lsb+v_low+3*v_step}
+ {t_probe+5*t_window+6*5n-100p} {6*lsb+v_low+3*v_step} {t_probe+5*t_window+6*5n} {6*lsb+v_low+4*v_step}
+ {t_probe+5*t_window+7*5n-100p} {6*lsb+v_low+4*v_step} {t_probe+5*t_window+7*5n} {6*lsb+v_low+5*v_step}
+ {t_probe+5*t_window+8*5n-100p} {6*lsb+v_low+5*v_step} {t_probe+5*t_window+8*5n} {6*lsb+v_low+6*v_step}
+ {t_probe+5*t_window+9*5n-100p} {6*lsb+v_low+6*v_step} {t_probe+5*t_window+9*5n} {6*lsb+v_low+7*v_step}
+ {t_probe+5*t_window+10*5n-100p} {6*lsb+v_low+7*v_step} {t_probe+5*t_window+10*5n} {6*lsb+v_low+8*v_step}
+ {t_probe+5*t_window+11*5n-100p} {6*lsb+v_low+8*v_step} {t_probe+5*t_window+11*5n} {6*lsb+v_low+9*v_step}
+ {t_probe+5*t_window+12*5n-100p} {6*lsb+v_low+9*v_step} {t_probe+5*t_window+12*5n} {6*lsb+v_low+10*v_step}
+ {t_probe+5*t_window+13*5n-100p} {6*lsb+v_low+10*v_step} {t_probe+5*t_window+13*5n} {6*lsb+v_low+11*v_step}
+ {t_probe+6*t_window-100p} {6*lsb+v_low+11*v_step}
+ {t_probe+6*t_window+0*5n} {10*lsb+v_low+0*v_step}
+ {t_probe+6*t_window+3*5n-100p} {10*lsb+v_low+0*v_step} {t_probe+6*t_window+3*5n} {10*lsb+v_low+1*v_step}
+ {t_probe+6*t_window+4*5n-100p} {10*lsb+v_low+1*v_step} {t_probe+6*t_window+4*5n} {10*lsb+v_low+2*v_step}
+ {t_probe+6*t_window+5*5n-100p} {10*lsb+v_low+2*v_step} {t_probe+6*t_window+5*5n} {10*lsb+v_low+3*v_step}
+ {t_probe+6*t_window+6*5n-100p} {10*lsb+v_low+3*v_step} {t_probe+6*t_window+6*5n} {10*lsb+v_low+4*v_step}
+ {t_probe+6*t_window+7*5n-100p} {10*lsb+v_low+4*v_step} {t_probe+6*t_window+7*5n} {10*lsb+v_low+5*v_step}
+ {t_probe+6*t_window+8*5n-100p} {10*lsb+v_low+5*v_step} {t_probe+6*t_window+8*5n} {10*lsb+v_low+6*v_step}
+ {t_probe+6*t_window+9*5n-100p} {10*lsb+v_low+6*v_step} {t_probe+6*t_window+9*5n} {10*lsb+v_low+7*v_step}
+ {t_probe+6*t_window+10*5n-100p} {10*lsb+v_low+7*v_step} {t_probe+6*t_window+10*5n} {10*lsb+v_low+8*v_step}
+ {t_probe+6*t_window+11*5n-100p} {10*lsb+v_low+8*v_step} {t_probe+6*t_window+11*5n} {10*lsb+v_low+9*v_step}
+ {t_probe+6*t_window+12*5n-100p} {10*lsb+v_low+9*v_step} {t_probe+6*t_window+12*5n} {10*lsb+v_low+10*v_step}
+ {t_probe+6*t_window+13*5n-100p} {10*lsb+v_low+10*v_step} {t_probe+6*t_window+13*5n} {10*lsb+v_low+11*v_step}
+ {t_probe+7*t_window-100p} {10*lsb+v_low+11*v_step}
+ {t_probe+7*t_window+0*5n} {14*lsb+v_low+0*v_step}
+ {t_probe+7*t_window+3*5n-100p} {14*lsb+v_low+0*v_step} {t_probe+7*t_window+3*5n} {14*lsb+v_low+1*v_step}
+ {t_probe+7*t_window+4*5n-100p} {14*lsb+v_low+1*v_step} {t_probe+7*t_window+4*5n} {14*lsb+v_low+2*v_step}
+ {t_probe+7*t_window+5*5n-100p} {14*lsb+v_low+2*v_step} {t_probe+7*t_window+5*5n} {14*lsb+v_low+3*v_step}
+ {t_probe+7*t_window+6*5n-100p} {14*lsb+v_low+3*v_step} {t_probe+7*t_window+6*5n} {14*lsb+v_low+4*v_step}
+ {t_probe+7*t_window+7*5n-100p} {14*lsb+v_low+4*v_step} {t_probe+7*t_window+7*5n} {14*lsb+v_low+5*v_step}
+ {t_probe+7*t_window+8*5n-100p} {14*lsb+v_low+5*v_step} {t_probe+7*t_window+8*5n} {14*lsb+v_low+6*v_step}
+ {t_probe+7*t_window+9*5n-100p} {14*lsb+v_low+6*v_step} {t_probe+7*t_window+9*5n} {14*lsb+v_low+7*v_step}
+ {t_probe+7*t_window+10*5n-100p} {14*lsb+v_low+7*v_step} {t_probe+7*t_window+10*5n} {14*lsb+v_low+8*v_step}
+ {t_probe+7*t_window+11*5n-100p} {14*lsb+v_low+8*v_step} {t_probe+7*t_window+11*5n} {14*lsb+v_low+9*v_step}
+ {t_probe+7*t_window+12*5n-100p} {14*lsb+v_low+9*v_step} {t_probe+7*t_window+12*5n} {14*lsb+v_low+10*v_step}
+ {t_probe+7*t_window+13*5n-100p} {14*lsb+v_low+10*v_step} {t_probe+7*t_window+13*5n} {14*lsb+v_low+11*v_step}
+ {t_probe+8*t_window-100p} {14*lsb+v_low+11*v_step})

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(xflash.cal) v(xflash.therm2) v(xflash.therm6) v(xflash.therm10) v(xflash.therm14)
+ v(xflash.therm18) v(xflash.therm22) v(xflash.therm26) v(xflash.therm30) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
set simulation = $curplot
print t_probe t_window lsb vdd > schedule.txt
linearize v(diff) v(clk) v(xflash.cal) v(xflash.therm2) v(xflash.therm6) v(xflash.therm10)
+ v(xflash.therm14) v(xflash.therm18) v(xflash.therm22) v(xflash.therm26) v(xflash.therm30)
wrdata calibration.txt v(diff) v(clk) v(xflash.cal) v(xflash.therm2) v(xflash.therm6) v(xflash.therm10)
+ v(xflash.therm14) v(xflash.therm18) v(xflash.therm22) v(xflash.therm26) v(xflash.therm30)
* linearize leaves its own plot current, so go back to the run's
setplot $simulation
linearize v(xflash.cal) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16)
+ v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26)
+ v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)
wrdata calibration_trace.txt v(xflash.cal) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14)
+ v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24)
+ v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
