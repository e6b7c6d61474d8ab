powerdown bench: supply currents in power-down and recovery after release
* ==============================================================================
* powerdown.sp  power-down current by block and recovery after an input step
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Clock edges rise at 1 ns + k x 5 ns.  cal_start stays low, so every preamp
* keeps the reset code 8 and PD reaches the core at once.  The input steps by
* 8 LSB in power-down.
*
* Power-down lasts 800 ns.  At tt the VDDA current first falls with a time
* constant near 40 ns, but then the floating preamp tail nodes keep charging
* through their input devices in weak inversion and the current falls
* roughly as 1/t.  After 600 ns the last two 40 ns windows still differed by
* 10.2 % at ss_cold; 1/t from there gives about 7 % after 800 ns.

.param vdd       = 1.8
.param vcm       = 1.0
.param lsb       = 31.25m
.param t_reset   = 38.5n
.param t_pd      = 147.5n
.param t_step    = 162.5n
.param t_release = 947.5n
.param t_window  = 40n
.param t_stop    = 1147.5n
.param t_trims   = {t_pd}
.param c_meter   = 1p
.csparam t_pd      = {t_pd}
.csparam t_step    = {t_step}
.csparam t_release = {t_release}
.csparam t_window  = {t_window}
.csparam c_meter   = {c_meter}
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
vstart   start_s 0       0

* ------------------------------------------------------------------------------
* Charge meters
* ------------------------------------------------------------------------------
* Each source and branch current is integrated here by the simulator's own
* method, from the input step on, and each meter reads charge / c_meter.  A
* trapezoidal sum over the written time points was seen to miss tens of nA
* in a 40 ns window, since the running clock still drives 50 uA spikes into
* the gated driver at every edge.

vmeter   meter   0       pwl(0 0 {t_step} 0 {t_step+1n} 1)
bq_vdda    0 q_vdda    i = v(meter) * i(vsupply)
bq_vrefh   0 q_vrefh   i = v(meter) * i(vrefh)
bq_vrefl   0 q_vrefl   i = v(meter) * i(vrefl)
bq_ibias   0 q_ibias   i = v(meter) * i(vibias)
bq_ladder  0 q_ladder  i = v(meter) * i(v.xflash.xcore.vbranch_ladder)
bq_bias    0 q_bias    i = v(meter) * i(v.xflash.xcore.vbranch_bias)
bq_loop    0 q_loop    i = v(meter) * i(v.xflash.xcore.vbranch_loop)
bq_clock   0 q_clock   i = v(meter) * i(v.xflash.xcore.vbranch_clock)
bq_slices  0 q_slices  i = v(meter) * i(v.xflash.xcore.vbranch_slices)
bq_dummies 0 q_dummies i = v(meter) * i(v.xflash.xcore.vbranch_dummies)
cq_vdda    q_vdda    0 {c_meter}
cq_vrefh   q_vrefh   0 {c_meter}
cq_vrefl   q_vrefl   0 {c_meter}
cq_ibias   q_ibias   0 {c_meter}
cq_ladder  q_ladder  0 {c_meter}
cq_bias    q_bias    0 {c_meter}
cq_loop    q_loop    0 {c_meter}
cq_clock   q_clock   0 {c_meter}
cq_slices  q_slices  0 {c_meter}
cq_dummies q_dummies 0 {c_meter}
rq_vdda    q_vdda    0 1e12
rq_vrefh   q_vrefh   0 1e12
rq_vrefl   q_vrefl   0 1e12
rq_ibias   q_ibias   0 1e12
rq_ladder  q_ladder  0 1e12
rq_bias    q_bias    0 1e12
rq_loop    q_loop    0 1e12
rq_clock   q_clock   0 1e12
rq_slices  q_slices  0 1e12
rq_dummies q_dummies 0 1e12

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(pd) v(xflash.core_pd) v(code4) v(code3) v(code2) v(code1) v(code0) v(cal_done)
+ v(q_vdda) v(q_vrefh) v(q_vrefl) v(q_ibias) v(q_ladder) v(q_bias) v(q_loop) v(q_clock) v(q_slices)
+ v(q_dummies) v(xflash.xcore.vtail) v(xflash.xcore.xp2.xbody.xpreamp.tail_a) v(xflash.xcore.outp2)
+ v(xflash.xcore.outn2)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
print t_pd t_step t_release t_window c_meter lsb vdd > schedule.txt
wrdata charges.txt v(q_vdda) v(q_vrefh) v(q_vrefl) v(q_ibias) v(q_ladder) v(q_bias) v(q_loop)
+ v(q_clock) v(q_slices) v(q_dummies)
wrdata bias_trace.txt v(xflash.xcore.vtail) v(xflash.xcore.xp2.xbody.xpreamp.tail_a) v(xflash.xcore.outp2)
+ v(xflash.xcore.outn2)
linearize v(diff) v(clk) v(pd) v(xflash.core_pd) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata powerdown.txt v(diff) v(clk) v(pd) v(xflash.core_pd) v(code4) v(code3) v(code2) v(code1) v(code0)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
