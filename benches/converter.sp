converter bench: power-up, calibration and a full-scale ramp
* ==============================================================================
* converter.sp  whole converter from power-up through calibration and ramp
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Clock edges rise at 1 ns + k x 5 ns, and every input step falls between
* edges.  The sequencer calibrates from reset release and is done near 450 ns.
* The ramp spans 32 LSB in 100 clocks and runs 3 clocks past each end.

.param vdd        = 1.8
.param vcm        = 1.0
.param lsb        = 31.25m
.param t_reset    = 18.5n
.param t_ramp     = 467.5n
.param t_ramp_end = {t_ramp + 530n}
.param t_trims    = {t_ramp}
.param t_stop     = {t_ramp_end + 15n}
.csparam t_ramp     = {t_ramp}
.csparam t_ramp_end = {t_ramp_end}
.csparam lsb        = {lsb}
.csparam vdd        = {vdd}

* ------------------------------------------------------------------------------
* Supply, input and controls
* ------------------------------------------------------------------------------

vsupply  supply  0       pwl(0 0 1n 0 11n {vdd})
rsupply  supply  vdda    1
vdiff    diff    0       pwl(0 0 200n 0 {t_ramp} {-16.96*lsb} {t_ramp_end} {16.96*lsb})
vreset   rst_s   0       pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s    0       0
vstart   start_s 0       {vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(xflash.cal) v(xflash.core_pd) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(cal_done) v(xflash.xcore.vtail)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
set simulation = $curplot
print t_ramp t_ramp_end lsb vdd > schedule.txt
linearize v(diff) v(clk) v(xflash.cal) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata converter.txt v(diff) v(clk) v(xflash.cal) v(code4) v(code3) v(code2) v(code1) v(code0)
* linearize leaves its own plot current, so go back to the run's
setplot $simulation
linearize v(xflash.cal) v(xflash.core_pd) v(cal_done) v(xflash.xcore.vtail) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13)
+ v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23)
+ v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)
wrdata calibration_trace.txt v(xflash.cal) v(xflash.core_pd) v(cal_done) v(xflash.xcore.vtail) v(trim0)
+ v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21)
+ v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
