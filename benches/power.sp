power bench: near-Nyquist and low-frequency sines at 200 MS/s
* ==============================================================================
* power.sp  converter power and transistor SNDR on two coherent tones
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* 15 cycles in 32 samples put the first tone at 93.75 MHz, and power is taken
* over its record alone.  The input then switches to 1 cycle in 32 samples,
* 6.25 MHz, for a second record.  cal_start stays low, so every preamp keeps the
* reset code 8, which is the code that calibration stores at this corner
* without mismatch.
* At every clock edge both tones stand at a whole multiple of 1/32 of a cycle,
* so both records sample the same 32 phases of the sine.  An ideal quantiser
* then gives both the same SNDR, but a delay through the converter moves each
* record's phases by its own amount, which alone can change a 32-sample SNDR
* by a few dB.

.param vdd          = 1.8
.param vcm          = 1.0
.param lsb          = 31.25m
.param samples      = 32
.param cycles       = 15
.param cycles_low   = 1
.param f_tone       = {cycles/samples*200meg}
.param f_low        = {cycles_low/samples*200meg}
.param amplitude    = 0.48
.param t_reset      = 38.5n
.param t_start      = 118.5n
.param t_switch     = {t_start + samples*5n}
.param t_low        = {t_start + (samples + 4)*5n}
.param t_trims      = {t_start}
.param t_stop       = {t_low + (samples + 4)*5n}
.csparam t_start    = {t_start}
.csparam t_low      = {t_low}
.csparam samples    = {samples}
.csparam cycles     = {cycles}
.csparam cycles_low = {cycles_low}
.csparam lsb        = {lsb}
.csparam vdd        = {vdd}

* ------------------------------------------------------------------------------
* Supply, input and controls
* ------------------------------------------------------------------------------

vsupply  supply     0          pwl(0 0 1n 0 11n {vdd})
rsupply  supply     vdda       1
vnear    near_tone  0          sin(0 {amplitude} {f_tone} 0 0 0)
vlow     low_tone   0          sin(0 {amplitude} {f_low} 1n 0 0)
bdiff    diff       0          v = time < {t_switch} ? v(near_tone) : v(low_tone)
vreset   rst_s      0          pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s       0          0
vstart   start_s    0          0

* ------------------------------------------------------------------------------
* Power over the near-Nyquist record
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
print t_start t_low samples cycles cycles_low lsb vdd > schedule.txt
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
