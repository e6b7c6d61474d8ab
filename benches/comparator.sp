comparator bench: comparator offset referred through the preamp gain
* ==============================================================================
* comparator.sp  one comparator's offset over a slow ramp
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/slice.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/tap_select.spice
.include ../build/netlist/input_switch.spice
.include ../build/netlist/boost.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/interp_string.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/gain_loop.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/clock_driver.spice
.option klu

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* P3 sits at -2 LSB.  The input climbs 40 mV through it at 0.5 mV a clock,
* which is 2 mV a clock at the comparator.  Its first comparator decides.

.param vdd       = 1.8
.param vcm       = 1.0
.param lsb       = 31.25m
.param t_ramp    = 198.5n
.param t_span    = 400n
.param v_centre  = {-2*lsb}
.param v_half    = 20m
.param t_stop    = {t_ramp + t_span + 10n}
.csparam t_ramp  = {t_ramp}
.csparam t_span  = {t_span}
.csparam v_centre = {v_centre}
.csparam vdd     = {vdd}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply  supply  0       {vdd}
rsupply  supply  vdda    1
vssa     vssa    0       0
vrefh    refh    0       1.25
rrefh    refh    vrefh   10
vrefl    refl    0       0.75
rrefl    refl    vrefl   10
ibias    0       nbias   20u
rbias    nbias   0       1meg
dclamp   nbias   clamp   dbench
vclamp   clamp   0       1.2
.model dbench d(is=1e-15 n=1)
vdiff    diff    0       pwl(0 {v_centre-v_half} {t_ramp} {v_centre-v_half} {t_ramp+t_span} {v_centre+v_half})
einp     inp_s   0       vol='vcm + v(diff)/2'
einn     inn_s   0       vol='vcm - v(diff)/2'
rinp     inp_s   vinp    50
rinn     inn_s   vinn    50
vclock   clk_s   0       pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock   clk_s   clk     50
vsel     sel_on  0       {vdd}
vlow     low     0       0

* ------------------------------------------------------------------------------
* P3 with its neighbour P4 at code 8, and the shared bias
* ------------------------------------------------------------------------------

xladder vrefh vrefl t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114
+ t113 t112 t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94
+ t93 t92 t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70
+ t69 t68 t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46
+ t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22
+ t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 low vdda vssa ladder
xbias ibias_pin nbias_chip low vdda vssa bias
vibias nbias ibias_pin 0
xloop t72 t56 t64 t96 t32 nbias_chip vtail low vdda vssa gain_loop
xclock clk low clkc clkl vdda vssa clock_driver
xboost clk low low vgate vdda vssa boost
cload_clkl clkl vssa 5f

xp3 vinp vinn t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ low low low low low low low sel_on low low low low low low low low
+ t57 t72 low vgate vtail low clkc outp3 outn3 outp4 outn4 th3 th2 th1 th0 vdda vssa slice
xswitch4 vinp vinn t72 t55 low vgate inp4 inn4 vdda vssa input_switch
xpreamp4 inp4 inn4 t72 t56 outp4 outn4 vtail low vdda vssa preamp
cwire_inp4 inp4 vssa 10f
cwire_inn4 inn4 vssa 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(diff) v(clk) v(th0) v(xp3.cp0) v(xp3.cn0)
run
print t_ramp t_span v_centre vdd > schedule.txt
linearize v(diff) v(clk) v(th0) v(xp3.cp0) v(xp3.cn0)
wrdata comparator.txt v(diff) v(clk) v(th0) v(xp3.cp0) v(xp3.cn0)
* Batch mode would run the .tran line once more after this block
quit
.endc
.end
