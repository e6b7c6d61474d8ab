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
* Stored trim codes
* ------------------------------------------------------------------------------

.meas tran trim_bit0  find v(trim0)  at={t_trims}
.meas tran trim_bit1  find v(trim1)  at={t_trims}
.meas tran trim_bit2  find v(trim2)  at={t_trims}
.meas tran trim_bit3  find v(trim3)  at={t_trims}
.meas tran trim_bit4  find v(trim4)  at={t_trims}
.meas tran trim_bit5  find v(trim5)  at={t_trims}
.meas tran trim_bit6  find v(trim6)  at={t_trims}
.meas tran trim_bit7  find v(trim7)  at={t_trims}
.meas tran trim_bit8  find v(trim8)  at={t_trims}
.meas tran trim_bit9  find v(trim9)  at={t_trims}
.meas tran trim_bit10 find v(trim10) at={t_trims}
.meas tran trim_bit11 find v(trim11) at={t_trims}
.meas tran trim_bit12 find v(trim12) at={t_trims}
.meas tran trim_bit13 find v(trim13) at={t_trims}
.meas tran trim_bit14 find v(trim14) at={t_trims}
.meas tran trim_bit15 find v(trim15) at={t_trims}
.meas tran trim_bit16 find v(trim16) at={t_trims}
.meas tran trim_bit17 find v(trim17) at={t_trims}
.meas tran trim_bit18 find v(trim18) at={t_trims}
.meas tran trim_bit19 find v(trim19) at={t_trims}
.meas tran trim_bit20 find v(trim20) at={t_trims}
.meas tran trim_bit21 find v(trim21) at={t_trims}
.meas tran trim_bit22 find v(trim22) at={t_trims}
.meas tran trim_bit23 find v(trim23) at={t_trims}
.meas tran trim_bit24 find v(trim24) at={t_trims}
.meas tran trim_bit25 find v(trim25) at={t_trims}
.meas tran trim_bit26 find v(trim26) at={t_trims}
.meas tran trim_bit27 find v(trim27) at={t_trims}
.meas tran trim_bit28 find v(trim28) at={t_trims}
.meas tran trim_bit29 find v(trim29) at={t_trims}
.meas tran trim_bit30 find v(trim30) at={t_trims}
.meas tran trim_bit31 find v(trim31) at={t_trims}
.meas tran cal_done_v find v(cal_done) at={t_trims}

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
