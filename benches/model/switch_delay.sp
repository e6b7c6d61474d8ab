model switch_delay: differential input delay through the input switches over the input range
* ==============================================================================
* switch_delay.sp  input delay to the preamps against the input level
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Converter inputs
* ------------------------------------------------------------------------------
* Each input node carries the ten input switches of the eight preamps and the two
* dummies with their wire, as in adc_core.  Behind each switch sits its real
* preamp on its code-8 references, biased by the real gain loop.  The preamp
* outputs carry their wire only: the strings, at 20 R_L or more, and the
* comparators behind them hardly load the input pairs.

vsupply  supply      0      {vdd}
rsupply  supply      vdda   1
vinp_s   inp_s       0      1.0  ac 0.5
vinn_s   inn_s       0      1.0  ac 0.5 180
rinp     inp_s       vinp   50
rinn     inn_s       vinn   50

* Controls and references
vmode      mode_source  0     0
* Series gates at the pumped level, which the boost bench holds at or above
* 2 vdd - 0.15 V at every corner
vgate      vgate        0     {2*vdd - 0.15}
rmode      mode_source  cal   100
vpd        pd_source    0     0
rpd        pd_source    pd    50
vsel       sel_on       0     {vdd}
vlow       low          0     0
vrefh      refh         0     1.25
rrefh      refh         vrefh 10
vrefl      refl         0     0.75
rrefl      refl         vrefl 10

* Bias source of 20 uA and 1 Mohm that saturates near 1.8 V
ibias      0            ibias_pin  20u
rbias      ibias_pin    0          1meg
dclamp     ibias_pin    clamp      bench_diode
vclamp     clamp        0          1.2
.model bench_diode d(is=1e-15 n=1)

* Ladder, bias and gain loop
xladder vrefh vrefl t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114
+ t113 t112 t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94
+ t93 t92 t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70
+ t69 t68 t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46
+ t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22
+ t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 pd vdda 0 ladder
xbias ibias_pin nbias pd vdda 0 bias
xloop t72 t56 t64 t96 t32 nbias vtail pd vdda 0 gain_loop

* Elements from the bottom dummy to the top dummy
xswitch_dbot vinp vinn t1 t127 cal vgate inp_dbot inn_dbot vdda 0 input_switch
xpreamp_dbot inp_dbot inn_dbot t0 t127 outp_dbot outn_dbot vtail pd vdda 0 preamp

xswitch_p0 vinp vinn t9 t120 cal vgate inp_p0 inn_p0 vdda 0 input_switch
xtaps_p0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128
+ low low low low low low low sel_on low low low low low low low low
+ refp_p0 refn_p0 vdda 0 tap_select
xpreamp_p0 inp_p0 inn_p0 refp_p0 refn_p0 outp_p0 outn_p0 vtail pd vdda 0 preamp

xswitch_p1 vinp vinn t25 t104 cal vgate inp_p1 inn_p1 vdda 0 input_switch
xtaps_p1
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112
+ low low low low low low low sel_on low low low low low low low low
+ refp_p1 refn_p1 vdda 0 tap_select
xpreamp_p1 inp_p1 inn_p1 refp_p1 refn_p1 outp_p1 outn_p1 vtail pd vdda 0 preamp

xswitch_p2 vinp vinn t41 t88 cal vgate inp_p2 inn_p2 vdda 0 input_switch
xtaps_p2
+ t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32
+ t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96
+ low low low low low low low sel_on low low low low low low low low
+ refp_p2 refn_p2 vdda 0 tap_select
xpreamp_p2 inp_p2 inn_p2 refp_p2 refn_p2 outp_p2 outn_p2 vtail pd vdda 0 preamp

xswitch_p3 vinp vinn t57 t72 cal vgate inp_p3 inn_p3 vdda 0 input_switch
xtaps_p3
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ low low low low low low low sel_on low low low low low low low low
+ refp_p3 refn_p3 vdda 0 tap_select
xpreamp_p3 inp_p3 inn_p3 refp_p3 refn_p3 outp_p3 outn_p3 vtail pd vdda 0 preamp

xswitch_p4 vinp vinn t72 t55 cal vgate inp_p4 inn_p4 vdda 0 input_switch
xtaps_p4
+ t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ low low low low low low low sel_on low low low low low low low low
+ refp_p4 refn_p4 vdda 0 tap_select
xpreamp_p4 inp_p4 inn_p4 refp_p4 refn_p4 outp_p4 outn_p4 vtail pd vdda 0 preamp

xswitch_p5 vinp vinn t88 t39 cal vgate inp_p5 inn_p5 vdda 0 input_switch
xtaps_p5
+ t95 t94 t93 t92 t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ low low low low low low low sel_on low low low low low low low low
+ refp_p5 refn_p5 vdda 0 tap_select
xpreamp_p5 inp_p5 inn_p5 refp_p5 refn_p5 outp_p5 outn_p5 vtail pd vdda 0 preamp

xswitch_p6 vinp vinn t104 t23 cal vgate inp_p6 inn_p6 vdda 0 input_switch
xtaps_p6
+ t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ low low low low low low low sel_on low low low low low low low low
+ refp_p6 refn_p6 vdda 0 tap_select
xpreamp_p6 inp_p6 inn_p6 refp_p6 refn_p6 outp_p6 outn_p6 vtail pd vdda 0 preamp

xswitch_p7 vinp vinn t120 t7 cal vgate inp_p7 inn_p7 vdda 0 input_switch
xtaps_p7
+ t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ low low low low low low low sel_on low low low low low low low low
+ refp_p7 refn_p7 vdda 0 tap_select
xpreamp_p7 inp_p7 inn_p7 refp_p7 refn_p7 outp_p7 outn_p7 vtail pd vdda 0 preamp

xswitch_dtop vinp vinn t128 t0 cal vgate inp_dtop inn_dtop vdda 0 input_switch
xpreamp_dtop inp_dtop inn_dtop t128 t1 outp_dtop outn_dtop vtail pd vdda 0 preamp

* Wire loads
cwire_vinp        vinp       0  60f
cwire_vinn        vinn       0  60f
cwire_vtail       vtail      0  50f
cwire_cal         cal        0  30f
cwire_pd          pd         0  30f
cwire_inp_dbot    inp_dbot   0  10f
cwire_inn_dbot    inn_dbot   0  10f
cwire_refp_dbot   t0         0  20f
cwire_refn_dbot   t127       0  20f
cwire_outp_dbot   outp_dbot  0  10f
cwire_outn_dbot   outn_dbot  0  10f
cwire_inp_p0      inp_p0     0  10f
cwire_inn_p0      inn_p0     0  10f
cwire_refp_p0     refp_p0    0  20f
cwire_refn_p0     refn_p0    0  20f
cwire_outp_p0     outp_p0    0  10f
cwire_outn_p0     outn_p0    0  10f
cwire_inp_p1      inp_p1     0  10f
cwire_inn_p1      inn_p1     0  10f
cwire_refp_p1     refp_p1    0  20f
cwire_refn_p1     refn_p1    0  20f
cwire_outp_p1     outp_p1    0  10f
cwire_outn_p1     outn_p1    0  10f
cwire_inp_p2      inp_p2     0  10f
cwire_inn_p2      inn_p2     0  10f
cwire_refp_p2     refp_p2    0  20f
cwire_refn_p2     refn_p2    0  20f
cwire_outp_p2     outp_p2    0  10f
cwire_outn_p2     outn_p2    0  10f
cwire_inp_p3      inp_p3     0  10f
cwire_inn_p3      inn_p3     0  10f
cwire_refp_p3     refp_p3    0  20f
cwire_refn_p3     refn_p3    0  20f
cwire_outp_p3     outp_p3    0  10f
cwire_outn_p3     outn_p3    0  10f
cwire_inp_p4      inp_p4     0  10f
cwire_inn_p4      inn_p4     0  10f
cwire_refp_p4     refp_p4    0  20f
cwire_refn_p4     refn_p4    0  20f
cwire_outp_p4     outp_p4    0  10f
cwire_outn_p4     outn_p4    0  10f
cwire_inp_p5      inp_p5     0  10f
cwire_inn_p5      inn_p5     0  10f
cwire_refp_p5     refp_p5    0  20f
cwire_refn_p5     refn_p5    0  20f
cwire_outp_p5     outp_p5    0  10f
cwire_outn_p5     outn_p5    0  10f
cwire_inp_p6      inp_p6     0  10f
cwire_inn_p6      inn_p6     0  10f
cwire_refp_p6     refp_p6    0  20f
cwire_refn_p6     refn_p6    0  20f
cwire_outp_p6     outp_p6    0  10f
cwire_outn_p6     outn_p6    0  10f
cwire_inp_p7      inp_p7     0  10f
cwire_inn_p7      inn_p7     0  10f
cwire_refp_p7     refp_p7    0  20f
cwire_refn_p7     refn_p7    0  20f
cwire_outp_p7     outp_p7    0  10f
cwire_outn_p7     outn_p7    0  10f
cwire_inp_dtop    inp_dtop   0  10f
cwire_inn_dtop    inn_dtop   0  10f
cwire_refp_dtop   t128       0  20f
cwire_refn_dtop   t1         0  20f
cwire_outp_dtop   outp_dtop  0  10f
cwire_outn_dtop   outn_dtop  0  10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Phase delay at 100 MHz of the differential signal at each element's inputs,
* from -0.5 V to +0.5 V in 125 mV steps

.control
set num_threads=1
save inp_dbot inn_dbot inp_p0 inn_p0 inp_p1 inn_p1 inp_p2 inn_p2 inp_p3 inn_p3
+ inp_p4 inn_p4 inp_p5 inn_p5 inp_p6 inn_p6 inp_p7 inn_p7 inp_dtop inn_dtop
echo "# level_v  dbot p0 p1 p2 p3 p4 p5 p6 p7 dtop (s)" > switch_delay.txt
* The loop's own vectors live in the const plot, since every ac makes a new plot.
setplot const
let index = 0
while index < 9
  let level = (index - 4)*125m
  let plus = 1.0 + level/2
  let minus = 1.0 - level/2
  alter vinp_s dc = $&plus
  alter vinn_s dc = $&minus
  ac lin 1 100meg 100meg
  let omega = 2*pi*100e6
  let delay_dbot = -ph(v(inp_dbot) - v(inn_dbot))/omega
  let delay_p0 = -ph(v(inp_p0) - v(inn_p0))/omega
  let delay_p1 = -ph(v(inp_p1) - v(inn_p1))/omega
  let delay_p2 = -ph(v(inp_p2) - v(inn_p2))/omega
  let delay_p3 = -ph(v(inp_p3) - v(inn_p3))/omega
  let delay_p4 = -ph(v(inp_p4) - v(inn_p4))/omega
  let delay_p5 = -ph(v(inp_p5) - v(inn_p5))/omega
  let delay_p6 = -ph(v(inp_p6) - v(inn_p6))/omega
  let delay_p7 = -ph(v(inp_p7) - v(inn_p7))/omega
  let delay_dtop = -ph(v(inp_dtop) - v(inn_dtop))/omega
  echo "$&level $&delay_dbot $&delay_p0 $&delay_p1 $&delay_p2 $&delay_p3 $&delay_p4 $&delay_p5 $&delay_p6 $&delay_p7 $&delay_dtop" >> switch_delay.txt
  setplot const
  let index = index + 1
end
quit
.endc
.end
