powerdown_cal bench: power-down raised during the calibration
* ==============================================================================
* powerdown_cal.sp  PD in the calibration search, then step and release
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Clock edges rise at 1 ns + k x 5 ns.  cal_start is high at reset release,
* so the calibration runs from about 225 ns (search) to about 465 ns (done).
* PD rises in the search's first pass, and the input steps by 8 LSB once the
* core has powered down.

.param vdd       = 1.8
.param vcm       = 1.0
.param lsb       = 31.25m
.param t_reset   = 38.5n
.param t_pd      = 262.5n
.param t_step    = 572.5n
.param t_release = 617.5n
.param t_stop    = 797.5n
.param t_trims   = {t_step}
.csparam t_pd      = {t_pd}
.csparam t_step    = {t_step}
.csparam t_release = {t_release}
.csparam lsb       = {lsb}
.csparam vdd       = {vdd}

* ------------------------------------------------------------------------------
* Supply, input and controls
* ------------------------------------------------------------------------------

vsupply  supply  0       pwl(0 0 1n 0 11n {vdd})
rsupply  supply  vdda    1
vdiff    diff    0       pwl(0 {0.5*lsb} {t_step-0.1n} {0.5*lsb} {t_step} {8.5*lsb})
vreset   rst_s   0       pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s    0       pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd} {t_release} {vdd} {t_release+100p} 0)
vstart   start_s 0       {vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(pd) v(xflash.cal) v(cal_done) v(xflash.core_pd)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
print t_pd t_step t_release lsb vdd > schedule.txt
linearize v(diff) v(clk) v(pd) v(xflash.cal) v(cal_done) v(xflash.core_pd)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata powerdown_cal.txt v(diff) v(clk) v(pd) v(xflash.cal) v(cal_done) v(xflash.core_pd)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
