converter bench: calibration, ramp, supply ripple and power-down recovery
* ==============================================================================
* converter.sp  whole converter from power-up to power-down recovery
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/fixture.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Clock edges rise at 1 ns + k x 5 ns, and every input step falls between
* edges.  The ramp spans 32 LSB in 100 clocks and runs 3 clocks past each end.

.param vdd        = 1.8
.param vcm        = 1.0
.param lsb        = 31.25m
.param t_reset    = 38.5n
.param t_ramp     = 920n
.param t_ramp_end = {t_ramp + 530n}
.param t_trims    = {t_ramp}
.param t_mid      = 1452.5n
.param t_rip_mid  = 1475n
.param t_quarter  = 1527.5n
.param t_rip_qtr  = 1550n
.param t_hold     = 1602.5n
.param t_pd       = 1607.5n
.param t_step     = 1622.5n
.param t_release  = 1652.5n
.param t_stop     = 1817.5n
.csparam t_ramp     = {t_ramp}
.csparam t_ramp_end = {t_ramp_end}
.csparam t_mid      = {t_mid}
.csparam t_rip_mid  = {t_rip_mid}
.csparam t_quarter  = {t_quarter}
.csparam t_rip_qtr  = {t_rip_qtr}
.csparam t_release  = {t_release}
.csparam lsb        = {lsb}
.csparam vdd        = {vdd}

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

vdiff    diff    0       pwl(0 0 200n 0 {t_ramp} {-16.96*lsb} {t_ramp_end} {16.96*lsb}
+ {t_mid-0.1n}     {16.96*lsb}  {t_mid}     {0.5*lsb}
+ {t_quarter-0.1n} {0.5*lsb}   {t_quarter} {-7.5*lsb}
+ {t_hold-0.1n}    {-7.5*lsb}  {t_hold}    {0.5*lsb}
+ {t_step-0.1n}    {0.5*lsb}   {t_step}    {8.5*lsb})
vreset   rst_s   0       pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
vpd      pd_s    0       pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd} {t_release} {vdd} {t_release+100p} 0)
vstart   start_s 0       {vdd}

* ------------------------------------------------------------------------------
* Power-down current over the last 20 ns of power-down
* ------------------------------------------------------------------------------
* Plain source currents: a par() expression would need a vector of its own.

.meas tran pd_vdda_a  avg i(vsupply) from={t_release-20n} to={t_release}
.meas tran pd_vrefh_a avg i(vrefh)   from={t_release-20n} to={t_release}
.meas tran pd_vrefl_a avg i(vrefl)   from={t_release-20n} to={t_release}
.meas tran pd_ibias_a avg i(vibias)  from={t_release-20n} to={t_release}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(pd) v(xflash.cal) v(ripple) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(cal_done) i(vsupply) i(vrefh) i(vrefl) i(vibias)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
+ v(trim28) v(trim29) v(trim30) v(trim31)
run
print t_ramp t_ramp_end t_mid t_rip_mid t_quarter t_rip_qtr t_release lsb vdd > schedule.txt
linearize v(diff) v(clk) v(pd) v(xflash.cal) v(ripple) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata converter.txt v(diff) v(clk) v(pd) v(xflash.cal) v(ripple) v(code4) v(code3) v(code2) v(code1) v(code0)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
