boost bench: pumped gate level, start-up and recovery of the series input switches
* ==============================================================================
* boost.sp  charge pump and gate driver into the ten input switches
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/boost.spice
.include ../build/netlist/input_switch.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Power-on, 300 ns of normal mode, 100 ns of calibration mode, then 300 ns of
* power-down with the clock running, and the release.  The AC benches of the
* input switches take the gate at 2 vdd - 0.15 V, which this bench must reach.

.param vdd        = 1.8
.param t_cal      = 300n
.param t_normal   = 400n
.param t_pd       = 500n
.param t_release  = 800n
.param t_stop     = 1000n
.param v_assumed  = {2*vdd - 0.15}
.csparam t_cal     = {t_cal}
.csparam t_normal  = {t_normal}
.csparam t_pd      = {t_pd}
.csparam t_release = {t_release}
.csparam v_assumed = {v_assumed}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply  supply  0      pwl(0 0 1n 0 11n {vdd})
rsupply  supply  vdda   1
vssa     vssa    0      0
vclock   clk_s   0      pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock   clk_s   clk    50
vcal     cal_s   0      pwl(0 0 {t_cal} 0 {t_cal+100p} {vdd} {t_normal} {vdd} {t_normal+100p} 0)
rcal     cal_s   cal    100
vpd      pd_s    0      pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd} {t_release} {vdd} {t_release+100p} 0)
rpd      pd_s    pd     100
vinp     inp     0      1.25
vinn     inn     0      0.75
vtap     tap     0      1.0

* ------------------------------------------------------------------------------
* Pump and its load, the ten elements' switches with the gate wire
* ------------------------------------------------------------------------------

xboost clk pd cal vgate vdda vssa boost
xs0 inp inn tap tap cal vgate o0p o0n vdda vssa input_switch
xs1 inp inn tap tap cal vgate o1p o1n vdda vssa input_switch
xs2 inp inn tap tap cal vgate o2p o2n vdda vssa input_switch
xs3 inp inn tap tap cal vgate o3p o3n vdda vssa input_switch
xs4 inp inn tap tap cal vgate o4p o4n vdda vssa input_switch
xs5 inp inn tap tap cal vgate o5p o5n vdda vssa input_switch
xs6 inp inn tap tap cal vgate o6p o6n vdda vssa input_switch
xs7 inp inn tap tap cal vgate o7p o7n vdda vssa input_switch
xs8 inp inn tap tap cal vgate o8p o8n vdda vssa input_switch
xs9 inp inn tap tap cal vgate o9p o9n vdda vssa input_switch
cwire_vgate vgate vssa 260f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(vgate) v(clk) v(cal) v(pd) i(vsupply)
run
print t_cal t_normal t_pd t_release v_assumed > schedule.txt
linearize v(vgate) i(vsupply)
wrdata boost.txt v(vgate) i(vsupply)
quit
.endc
.end
