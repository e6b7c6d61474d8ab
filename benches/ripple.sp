ripple bench: supply ripple at mid and quarter scale on the reset codes
* ==============================================================================
* ripple.sp  code shift under 20 MHz square ripple on VDDA
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Clock edges rise at 1 ns + k x 5 ns.  cal_start stays low, so every preamp
* keeps the reset code 8.  Each level gives reference codes from t_settle or
* one clock after its step, then one ripple period starts 1 ns before an edge.

.param vdd       = 1.8
.param vcm       = 1.0
.param lsb       = 31.25m
.param t_reset   = 38.5n
.param t_settle  = 120n
.param t_rip_mid = 160n
.param t_quarter = 217.5n
.param t_rip_qtr = 255n
.param t_stop    = 325n
.param t_trims   = {t_settle}
.csparam t_settle  = {t_settle}
.csparam t_rip_mid = {t_rip_mid}
.csparam t_quarter = {t_quarter}
.csparam t_rip_qtr = {t_rip_qtr}
.csparam lsb       = {lsb}
.csparam vdd       = {vdd}

* ------------------------------------------------------------------------------
* Supply with ripple
* ------------------------------------------------------------------------------

vsupply  supply  0       pwl(0 0 1n 0 11n {vdd})
vripple  ripple  supply  pwl(0 0
+ {t_rip_mid}      0     {t_rip_mid+1n}   25m   {t_rip_mid+25n}  25m   {t_rip_mid+26n}  -25m
+ {t_rip_mid+50n} -25m   {t_rip_mid+51n}  0
+ {t_rip_qtr}      0     {t_rip_qtr+1n}   25m   {t_rip_qtr+25n}  25m   {t_rip_qtr+26n}  -25m
+ {t_rip_qtr+50n} -25m   {t_rip_qtr+51n}  0)
rsupply  ripple  vdda    1

* ------------------------------------------------------------------------------
* Input and controls
* ------------------------------------------------------------------------------

vdiff    diff    0       pwl(0 {0.5*lsb} {t_quarter-0.1n} {0.5*lsb} {t_quarter} {-7.5*lsb})
vreset   rst_s   0       pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s    0       0
vstart   start_s 0       0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(ripple) v(code4) v(code3) v(code2) v(code1) v(code0) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
print t_settle t_rip_mid t_quarter t_rip_qtr lsb vdd > schedule.txt
linearize v(diff) v(clk) v(ripple) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata ripple.txt v(diff) v(clk) v(ripple) v(code4) v(code3) v(code2) v(code1) v(code0)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
