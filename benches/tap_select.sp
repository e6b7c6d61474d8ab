tap_select bench: trim step settling into the preamp before the decision
* ==============================================================================
* tap_select.sp  trim step from code 0 to code 8 at preamp P3
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ladder.spice
.include ../build/netlist/tap_select.spice
.include ../build/netlist/preamp.spice
.option klu

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* A trim bit takes three clocks.  The code is written at a clock edge at 1 ns
* and decided by the comparator two edges later, 10 ns on.  The select lines
* move after the routed logic's latest clock-to-output delay from OpenSTA with
* the Liberty of the run's process and temperature, as in flash_top (3.66 ns
* at ss_n40C_1v60, 1.71 ns at tt_025C_1v80, 1.15 ns at ff_100C_1v95).

.param vdd      = 1.8
.param t_write  = 1n
.param t_decide = {t_write + 10n}
.param t_logic  = {sw_tox_lv_corner > 4.2e-9 ? 3.66n : (sw_tox_lv_corner < 4.1e-9 ? 1.15n : 1.71n)}
.param t_select = {t_write + t_logic}

* ------------------------------------------------------------------------------
* Supplies, references and the preamp's tail bias
* ------------------------------------------------------------------------------

vsupply  supply   0      {vdd}
rsupply  supply   vdda   1
vrefh    refh     0      1.25
rrefh    refh     vrefh  10
vrefl    refl     0      0.75
rrefl    refl     vrefl  10
vtail    vtail    0      0.72
vlow     low      0      0
vmid     input    0      1.0

* ------------------------------------------------------------------------------
* Select lines through the logic's 100 ps bridge edges
* ------------------------------------------------------------------------------

vcode0   sel0_s   0      pwl(0 {vdd} {t_select} {vdd} {t_select+100p} 0)
rcode0   sel0_s   sel0   100
vcode8   sel8_s   0      pwl(0 0 {t_select} 0 {t_select+100p} {vdd})
rcode8   sel8_s   sel8   100

* ------------------------------------------------------------------------------
* Ladder, multiplexer of P3 and P3 itself as the load
* ------------------------------------------------------------------------------

xladder vrefh vrefl
+ t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112 t111 t110
+ t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92 t91 t90 t89 t88
+ t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ low vdda low ladder

xselect
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ low low low low low low low sel8 low low low low low low low sel0
+ refp refn vdda low tap_select
xpreamp input input refp refn outp outn vtail low vdda low preamp
cwire_refp refp low 20f
cwire_refn refn low 20f

* ------------------------------------------------------------------------------
* Error left at the decision and one clock earlier
* ------------------------------------------------------------------------------

.tran 5p {t_decide + 30n}
.meas tran refp_final  find v(refp) at={t_decide + 28n}
.meas tran refn_final  find v(refn) at={t_decide + 28n}
.meas tran refp_decide find v(refp) at={t_decide}
.meas tran refn_decide find v(refn) at={t_decide}
.meas tran refp_early  find v(refp) at={t_decide - 5n}
.meas tran refn_early  find v(refn) at={t_decide - 5n}
.meas tran settle_error_mv param='1e3*max(abs(refp_decide-refp_final), abs(refn_decide-refn_final))'
.meas tran error_early_mv  param='1e3*max(abs(refp_early-refp_final), abs(refn_early-refn_final))'
.meas tran step_mv         param='1e3*(refp_final-refn_final)'

.save v(refp) v(refn)
.end
