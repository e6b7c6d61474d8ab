bias powerdown bench
* ------------------------------------------------------------------------------
* bias_powerdown.sp  bias and gain loop currents in and out of PD
* ------------------------------------------------------------------------------

.param vdd=1.98
.option num_threads=1
.temp 85

* ------------------------------------------------------------------------------
* Models: ff transistors, low R and C
* ------------------------------------------------------------------------------

* The kit's ff section carries typical passives, so the fast corner is assembled
* here from its parts, as the sign-off corner ff_hot is.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice

.include ../../build/netlist/ladder.spice
.include ../../build/netlist/preamp.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/gain_loop.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply       supply        0             {vdd}
rsupply       supply        vdda          1
varray        supply_array  0             {vdd}
rarray        supply_array  vdda_array    1

vrefh_source  refh_source   0             1.25
rrefh         refh_source   vrefh         10
vrefl_source  refl_source   0             0.75
rrefl         refl_source   vrefl         10

* IBIAS source, 1 Mohm, saturating near 1.8 V
ibias         0             ibias         20u
rbias         ibias         0             1meg
dclamp        ibias         clamp         clamp_diode
vclamp        clamp         0             1.2
.model clamp_diode d(is=1e-14 n=1)

* PD asserted from 200 ns to 1200 ns
vpd_source    pd_source     0             pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0)
rpd           pd_source     pd            50

* ------------------------------------------------------------------------------
* Ladder, bias and loop
* ------------------------------------------------------------------------------

xladder vrefh vrefl t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113
+ t112 t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92
+ t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68
+ t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44
+ t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 pd vdda_array 0 ladder

* IBIAS pin current
vpin          ibias         ibias_pin     0

xbias   ibias_pin nbias pd vdda 0 bias
xloop   t72 t56 t64 t96 t32 nbias vtail pd vdda 0 gain_loop

* VTAIL load: eight preamps and two dummies
xbottom t64 t64 t0   t127 bottom_p bottom_n vtail pd vdda_array 0 preamp
xp0     t64 t64 t8   t120 p0_p     p0_n     vtail pd vdda_array 0 preamp
xp1     t64 t64 t24  t104 p1_p     p1_n     vtail pd vdda_array 0 preamp
xp2     t64 t64 t40  t88  p2_p     p2_n     vtail pd vdda_array 0 preamp
xp3     t64 t64 t56  t72  p3_p     p3_n     vtail pd vdda_array 0 preamp
xp4     t64 t64 t72  t56  p4_p     p4_n     vtail pd vdda_array 0 preamp
xp5     t64 t64 t88  t40  p5_p     p5_n     vtail pd vdda_array 0 preamp
xp6     t64 t64 t104 t24  p6_p     p6_n     vtail pd vdda_array 0 preamp
xp7     t64 t64 t120 t8   p7_p     p7_n     vtail pd vdda_array 0 preamp
xtop    t64 t64 t128 t1   top_p    top_n    vtail pd vdda_array 0 preamp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save nbias ibias vpin#branch vsupply#branch varray#branch vrefh_source#branch vrefl_source#branch
tran 0.5n 1400n

meas tran nbias_on avg nbias from=150n to=195n
meas tran pin_on avg vpin#branch from=150n to=195n
meas tran nbias_pd avg nbias from=1000n to=1190n
meas tran ibias_pd avg ibias from=1000n to=1190n
meas tran pin_pd avg vpin#branch from=1000n to=1190n
meas tran loop_pd avg vsupply#branch from=1000n to=1190n
meas tran array_pd avg varray#branch from=1000n to=1190n
meas tran refh_pd avg vrefh_source#branch from=1000n to=1190n
meas tran nbias_back when nbias=0.9*nbias_on rise=1 from=1200n
let pin_on_ua = pin_on * 1e6
let pin_pd_na = pin_pd * 1e9
let loop_pd_na = -loop_pd * 1e9
let array_pd_na = -array_pd * 1e9
let refh_pd_na = -refh_pd * 1e9
let nbias_start_ns = (nbias_back - 1200n) * 1e9
echo "ibias_pin_on_ua = $&pin_on_ua"
echo "ibias_pin_pd_na = $&pin_pd_na"
echo "loop_bias_pd_na = $&loop_pd_na"
echo "array_pd_na = $&array_pd_na"
echo "vrefh_pd_na = $&refh_pd_na"
echo "nbias_start_ns = $&nbias_start_ns"
.endc

.end
