power bench: near-Nyquist record at 200 MS/s
* ==============================================================================
* power.sp  converter power and the near-Nyquist record
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* 61 cycles in 128 samples put the tone at 95.3125 MHz, 0.48 V differential
* (-0.4 dBFS).  cal_start stays low, so every preamp keeps the reset code 8,
* which is the code that calibration stores at every corner without mismatch.
* Power is taken over the record.

.param vdd          = 1.8
.param vcm          = 1.0
.param lsb          = 31.25m
.param samples      = 128
.param cycles       = 61
.param f_tone       = {cycles/samples*200meg}
.param amplitude    = 0.48
.param t_reset      = 38.5n
.param t_start      = 118.5n
.param t_trims      = {t_start}
.param t_stop       = {t_start + (samples + 3)*5n}
.csparam t_start    = {t_start}
.csparam samples    = {samples}
.csparam cycles     = {cycles}
.csparam lsb        = {lsb}
.csparam vdd        = {vdd}

* ------------------------------------------------------------------------------
* Supply, input and controls
* ------------------------------------------------------------------------------

vsupply  supply     0          pwl(0 0 1n 0 11n {vdd})
rsupply  supply     vdda       1
vtone    diff       0          sin(0 {amplitude} {f_tone} 0 0 0)
vreset   rst_s      0          pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s       0          0
vstart   start_s    0          0

* ------------------------------------------------------------------------------
* Power over the record
* ------------------------------------------------------------------------------
* Plain source currents: a par() expression would need a vector of its own.

.meas tran vdda_a   avg i(vsupply) from={t_start} to={t_start+samples*5n}
.meas tran vrefh_a  avg i(vrefh)   from={t_start} to={t_start+samples*5n}
.meas tran vrefl_a  avg i(vrefl)   from={t_start} to={t_start+samples*5n}
.meas tran ibias_a  avg i(vibias)  from={t_start} to={t_start+samples*5n}
.meas tran ibias_v  avg v(ibias)   from={t_start} to={t_start+samples*5n}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(code4) v(code3) v(code2) v(code1) v(code0) v(cal_done)
+ v(supply) i(vsupply) v(refh) i(vrefh) v(refl) i(vrefl) v(ibias) i(vibias)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
+ v(xflash.therm1) v(xflash.therm2) v(xflash.therm3) v(xflash.therm4) v(xflash.therm5)
+ v(xflash.therm6) v(xflash.therm7) v(xflash.therm8) v(xflash.therm9) v(xflash.therm10)
+ v(xflash.therm11) v(xflash.therm12) v(xflash.therm13) v(xflash.therm14) v(xflash.therm15)
+ v(xflash.therm16) v(xflash.therm17) v(xflash.therm18) v(xflash.therm19) v(xflash.therm20)
+ v(xflash.therm21) v(xflash.therm22) v(xflash.therm23) v(xflash.therm24) v(xflash.therm25)
+ v(xflash.therm26) v(xflash.therm27) v(xflash.therm28) v(xflash.therm29) v(xflash.therm30)
+ v(xflash.therm31)
run
print t_start samples cycles lsb vdd > schedule.txt
linearize v(clk) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xflash.therm1) v(xflash.therm2) v(xflash.therm3) v(xflash.therm4) v(xflash.therm5)
+ v(xflash.therm6) v(xflash.therm7) v(xflash.therm8) v(xflash.therm9) v(xflash.therm10)
+ v(xflash.therm11) v(xflash.therm12) v(xflash.therm13) v(xflash.therm14) v(xflash.therm15)
+ v(xflash.therm16) v(xflash.therm17) v(xflash.therm18) v(xflash.therm19) v(xflash.therm20)
+ v(xflash.therm21) v(xflash.therm22) v(xflash.therm23) v(xflash.therm24) v(xflash.therm25)
+ v(xflash.therm26) v(xflash.therm27) v(xflash.therm28) v(xflash.therm29) v(xflash.therm30)
+ v(xflash.therm31)
wrdata power.txt v(clk) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xflash.therm1) v(xflash.therm2) v(xflash.therm3) v(xflash.therm4) v(xflash.therm5)
+ v(xflash.therm6) v(xflash.therm7) v(xflash.therm8) v(xflash.therm9) v(xflash.therm10)
+ v(xflash.therm11) v(xflash.therm12) v(xflash.therm13) v(xflash.therm14) v(xflash.therm15)
+ v(xflash.therm16) v(xflash.therm17) v(xflash.therm18) v(xflash.therm19) v(xflash.therm20)
+ v(xflash.therm21) v(xflash.therm22) v(xflash.therm23) v(xflash.therm24) v(xflash.therm25)
+ v(xflash.therm26) v(xflash.therm27) v(xflash.therm28) v(xflash.therm29) v(xflash.therm30)
+ v(xflash.therm31)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
