input_switch bench: series switch resistance and delay over the input range
* ==============================================================================
* input_switch.sp  switch resistance, one-sided and differential input delay
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.include build/netlist/input_switch.spice
.include build/netlist/ladder.spice
.include build/netlist/tap_select.spice
.include build/netlist/preamp.spice
.include build/netlist/gain_loop.spice
.include build/netlist/bias.spice

* ------------------------------------------------------------------------------
* Switch in normal mode, each output on one preamp gate and its wire
* ------------------------------------------------------------------------------

* the gate as a 41 fF MIM capacitor: a transistor load would add its own
* level-dependent capacitance to what is measured here
.subckt loaded_switch inp inn outp outn vdda
RMODE   mode_source  cal   100
RTAPP   tap_source   calp  4k
RTAPN   tap_source   caln  4k
VMODE   mode_source  0     0
* Series gates at the pumped level, which the boost bench holds at or above
* 2 vdd - 0.15 V at every corner
VGATE   vgate        0     {2*vdd - 0.15}
VTAP    tap_source   0     1.0
XSWITCH inp inn calp caln cal vgate outp outn vdda 0 input_switch
XGATEP  outp  0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 mult=1 m=1
XGATEN  outn  0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 mult=1 m=1
CWIREP  outp  0  20f
CWIREN  outn  0  20f
.ends

VSUPPLY  vdda_source  0     {vdd}
RSUPPLY  vdda_source  vdda  1

* ------------------------------------------------------------------------------
* Delay at 0.75, 1.0 and 1.25 V, differential, 50 ohm sources
* ------------------------------------------------------------------------------

VLOWP         low_p_source  0  0.75 ac 1
VLOWN         low_n_source  0  1.25 ac 1 180
RLOWP         low_p_source  low_inp  50
RLOWN         low_n_source  low_inn  50
XLOW          low_inp low_inn low_outp low_outn vdda loaded_switch

VMIDP         mid_p_source  0  1.00 ac 1
VMIDN         mid_n_source  0  1.00 ac 1 180
RMIDP         mid_p_source  mid_inp  50
RMIDN         mid_n_source  mid_inn  50
XMID          mid_inp mid_inn mid_outp mid_outn vdda loaded_switch

VHIGHP        high_p_source  0  1.25 ac 1
VHIGHN        high_n_source  0  0.75 ac 1 180
RHIGHP        high_p_source  high_inp  50
RHIGHN        high_n_source  high_inn  50
XHIGH         high_inp high_inn high_outp high_outn vdda loaded_switch

* ------------------------------------------------------------------------------
* Resistance, input held and a test current into the output
* ------------------------------------------------------------------------------

VTESTLOW     test_low_inp  0  0.75
ITESTLOW     0  test_low_outp  dc 0 ac 1u
XTESTLOW     test_low_inp test_low_inp test_low_outp test_low_outn vdda loaded_switch

VTESTMID     test_mid_inp  0  1.00
ITESTMID     0  test_mid_outp  dc 0 ac 1u
XTESTMID     test_mid_inp test_mid_inp test_mid_outp test_mid_outn vdda loaded_switch

VTESTHIGH    test_high_inp  0  1.25
ITESTHIGH    0  test_high_outp  dc 0 ac 1u
XTESTHIGH    test_high_inp test_high_inp test_high_outp test_high_outn vdda loaded_switch

* ------------------------------------------------------------------------------
* Ten switches on one 50 ohm source, as the preamps and dummies share the input
* ------------------------------------------------------------------------------

VSHAREDLOWP  shared_low_p_source  0  0.75 ac 1
VSHAREDLOWN  shared_low_n_source  0  1.25 ac 1 180
RSHAREDLOWP  shared_low_p_source  shared_low_inp  50
RSHAREDLOWN  shared_low_n_source  shared_low_inn  50
XSHAREDLOW0  shared_low_inp shared_low_inn shared_low_outp0 shared_low_outn0 vdda loaded_switch
XSHAREDLOW1  shared_low_inp shared_low_inn shared_low_outp1 shared_low_outn1 vdda loaded_switch
XSHAREDLOW2  shared_low_inp shared_low_inn shared_low_outp2 shared_low_outn2 vdda loaded_switch
XSHAREDLOW3  shared_low_inp shared_low_inn shared_low_outp3 shared_low_outn3 vdda loaded_switch
XSHAREDLOW4  shared_low_inp shared_low_inn shared_low_outp4 shared_low_outn4 vdda loaded_switch
XSHAREDLOW5  shared_low_inp shared_low_inn shared_low_outp5 shared_low_outn5 vdda loaded_switch
XSHAREDLOW6  shared_low_inp shared_low_inn shared_low_outp6 shared_low_outn6 vdda loaded_switch
XSHAREDLOW7  shared_low_inp shared_low_inn shared_low_outp7 shared_low_outn7 vdda loaded_switch
XSHAREDLOW8  shared_low_inp shared_low_inn shared_low_outp8 shared_low_outn8 vdda loaded_switch
XSHAREDLOW9  shared_low_inp shared_low_inn shared_low_outp9 shared_low_outn9 vdda loaded_switch

VSHAREDMIDP  shared_mid_p_source  0  1.00 ac 1
VSHAREDMIDN  shared_mid_n_source  0  1.00 ac 1 180
RSHAREDMIDP  shared_mid_p_source  shared_mid_inp  50
RSHAREDMIDN  shared_mid_n_source  shared_mid_inn  50
XSHAREDMID0  shared_mid_inp shared_mid_inn shared_mid_outp0 shared_mid_outn0 vdda loaded_switch
XSHAREDMID1  shared_mid_inp shared_mid_inn shared_mid_outp1 shared_mid_outn1 vdda loaded_switch
XSHAREDMID2  shared_mid_inp shared_mid_inn shared_mid_outp2 shared_mid_outn2 vdda loaded_switch
XSHAREDMID3  shared_mid_inp shared_mid_inn shared_mid_outp3 shared_mid_outn3 vdda loaded_switch
XSHAREDMID4  shared_mid_inp shared_mid_inn shared_mid_outp4 shared_mid_outn4 vdda loaded_switch
XSHAREDMID5  shared_mid_inp shared_mid_inn shared_mid_outp5 shared_mid_outn5 vdda loaded_switch
XSHAREDMID6  shared_mid_inp shared_mid_inn shared_mid_outp6 shared_mid_outn6 vdda loaded_switch
XSHAREDMID7  shared_mid_inp shared_mid_inn shared_mid_outp7 shared_mid_outn7 vdda loaded_switch
XSHAREDMID8  shared_mid_inp shared_mid_inn shared_mid_outp8 shared_mid_outn8 vdda loaded_switch
XSHAREDMID9  shared_mid_inp shared_mid_inn shared_mid_outp9 shared_mid_outn9 vdda loaded_switch

VSHAREDHIGHP shared_high_p_source  0  1.25 ac 1
VSHAREDHIGHN shared_high_n_source  0  0.75 ac 1 180
RSHAREDHIGHP shared_high_p_source  shared_high_inp  50
RSHAREDHIGHN shared_high_n_source  shared_high_inn  50
XSHAREDHIGH0 shared_high_inp shared_high_inn shared_high_outp0 shared_high_outn0 vdda loaded_switch
XSHAREDHIGH1 shared_high_inp shared_high_inn shared_high_outp1 shared_high_outn1 vdda loaded_switch
XSHAREDHIGH2 shared_high_inp shared_high_inn shared_high_outp2 shared_high_outn2 vdda loaded_switch
XSHAREDHIGH3 shared_high_inp shared_high_inn shared_high_outp3 shared_high_outn3 vdda loaded_switch
XSHAREDHIGH4 shared_high_inp shared_high_inn shared_high_outp4 shared_high_outn4 vdda loaded_switch
XSHAREDHIGH5 shared_high_inp shared_high_inn shared_high_outp5 shared_high_outn5 vdda loaded_switch
XSHAREDHIGH6 shared_high_inp shared_high_inn shared_high_outp6 shared_high_outn6 vdda loaded_switch
XSHAREDHIGH7 shared_high_inp shared_high_inn shared_high_outp7 shared_high_outn7 vdda loaded_switch
XSHAREDHIGH8 shared_high_inp shared_high_inn shared_high_outp8 shared_high_outn8 vdda loaded_switch
XSHAREDHIGH9 shared_high_inp shared_high_inn shared_high_outp9 shared_high_outn9 vdda loaded_switch

* ------------------------------------------------------------------------------
* Both inputs as in the converter, for the differential delay
* ------------------------------------------------------------------------------
* Each input node carries the ten input switches of the eight preamps and the two
* dummies with their wire, as in adc_core.  Behind each switch sits its real
* preamp on its code-8 references, biased by the real gain loop.  The preamp
* outputs carry their wire only: the strings, at 20 R_L or more, and the
* comparators behind them hardly load the input pairs.

.subckt converter_inputs vinp vinn vdda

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
.ends

* A supply of its own keeps the preamp currents off the switches above.
VSUPPLYDIFF   vdda_diff_source  0          {vdd}
RSUPPLYDIFF   vdda_diff_source  vdda_diff  1
VDIFFP        diff_p_source     0          1.0 ac 0.5
VDIFFN        diff_n_source     0          1.0 ac 0.5 180
RDIFFP        diff_p_source     diff_inp   50
RDIFFN        diff_n_source     diff_inn   50
XINPUTS       diff_inp diff_inn vdda_diff converter_inputs

.control
set num_threads=1
save low_inp mid_inp high_inp i(vlowp) i(vmidp) i(vhighp) low_outp mid_outp high_outp
+ test_low_outp test_mid_outp test_high_outp shared_low_outp0 shared_mid_outp0 shared_high_outp0
ac lin 3 1k 100meg

let resistance_low = mag(v(test_low_outp))[0]/1u
let delay_low = -ph(v(low_outp))[2]/(2*pi*100e6)*1e12
let input_cap_low = imag(-i(vlowp)/v(low_inp))[2]/(2*pi*100e6)*1e15
let shared_delay_low = -ph(v(shared_low_outp0))[2]/(2*pi*100e6)*1e12
echo "resistance_low_ohm = $&resistance_low"
echo "delay_low_ps = $&delay_low"
echo "input_cap_low_ff = $&input_cap_low"
echo "shared_delay_low_ps = $&shared_delay_low"

let resistance_mid = mag(v(test_mid_outp))[0]/1u
let delay_mid = -ph(v(mid_outp))[2]/(2*pi*100e6)*1e12
let input_cap_mid = imag(-i(vmidp)/v(mid_inp))[2]/(2*pi*100e6)*1e15
let shared_delay_mid = -ph(v(shared_mid_outp0))[2]/(2*pi*100e6)*1e12
echo "resistance_mid_ohm = $&resistance_mid"
echo "delay_mid_ps = $&delay_mid"
echo "input_cap_mid_ff = $&input_cap_mid"
echo "shared_delay_mid_ps = $&shared_delay_mid"

let resistance_high = mag(v(test_high_outp))[0]/1u
let delay_high = -ph(v(high_outp))[2]/(2*pi*100e6)*1e12
let input_cap_high = imag(-i(vhighp)/v(high_inp))[2]/(2*pi*100e6)*1e15
let shared_delay_high = -ph(v(shared_high_outp0))[2]/(2*pi*100e6)*1e12
echo "resistance_high_ohm = $&resistance_high"
echo "delay_high_ps = $&delay_high"
echo "input_cap_high_ff = $&input_cap_high"
echo "shared_delay_high_ps = $&shared_delay_high"

let resistance_max = resistance_low
let resistance_min = resistance_low
if resistance_mid > resistance_max
  let resistance_max = resistance_mid
end
if resistance_mid < resistance_min
  let resistance_min = resistance_mid
end
if resistance_high > resistance_max
  let resistance_max = resistance_high
end
if resistance_high < resistance_min
  let resistance_min = resistance_high
end
let delay_max = delay_low
let delay_min = delay_low
if delay_mid > delay_max
  let delay_max = delay_mid
end
if delay_mid < delay_min
  let delay_min = delay_mid
end
if delay_high > delay_max
  let delay_max = delay_high
end
if delay_high < delay_min
  let delay_min = delay_high
end
let shared_max = shared_delay_low
let shared_min = shared_delay_low
if shared_delay_mid > shared_max
  let shared_max = shared_delay_mid
end
if shared_delay_mid < shared_min
  let shared_min = shared_delay_mid
end
if shared_delay_high > shared_max
  let shared_max = shared_delay_high
end
if shared_delay_high < shared_min
  let shared_min = shared_delay_high
end
let delay_change        = delay_max-delay_min
let shared_delay_change = shared_max-shared_min
echo "resistance_max_ohm = $&resistance_max"
echo "delay_change_ps = $&delay_change"
echo "shared_delay_change_ps = $&shared_delay_change"

* Differential delay at each preamp input, from -0.5 V to +0.5 V in 2 LSB steps
save xinputs.inp_dbot xinputs.inn_dbot xinputs.inp_p0 xinputs.inn_p0 xinputs.inp_p1 xinputs.inn_p1 xinputs.inp_p2 xinputs.inn_p2 xinputs.inp_p3 xinputs.inn_p3
+ xinputs.inp_p4 xinputs.inn_p4 xinputs.inp_p5 xinputs.inn_p5 xinputs.inp_p6 xinputs.inn_p6 xinputs.inp_p7 xinputs.inn_p7 xinputs.inp_dtop xinputs.inn_dtop
echo "# level_v  dbot p0 p1 p2 p3 p4 p5 p6 p7 dtop (ps)" > diff_delay.txt
* The loop's own vectors live in the const plot, since every ac makes a new plot.
setplot const
let index = 0
while index < 17
  let level = (index - 8)*62.5m
  let plus = 1.0 + level/2
  let minus = 1.0 - level/2
  alter vdiffp dc = $&plus
  alter vdiffn dc = $&minus
  ac lin 1 100meg 100meg
  let delay_dbot = -ph(v(xinputs.inp_dbot) - v(xinputs.inn_dbot))/(2*pi*100e6)*1e12
  let delay_p0 = -ph(v(xinputs.inp_p0) - v(xinputs.inn_p0))/(2*pi*100e6)*1e12
  let delay_p1 = -ph(v(xinputs.inp_p1) - v(xinputs.inn_p1))/(2*pi*100e6)*1e12
  let delay_p2 = -ph(v(xinputs.inp_p2) - v(xinputs.inn_p2))/(2*pi*100e6)*1e12
  let delay_p3 = -ph(v(xinputs.inp_p3) - v(xinputs.inn_p3))/(2*pi*100e6)*1e12
  let delay_p4 = -ph(v(xinputs.inp_p4) - v(xinputs.inn_p4))/(2*pi*100e6)*1e12
  let delay_p5 = -ph(v(xinputs.inp_p5) - v(xinputs.inn_p5))/(2*pi*100e6)*1e12
  let delay_p6 = -ph(v(xinputs.inp_p6) - v(xinputs.inn_p6))/(2*pi*100e6)*1e12
  let delay_p7 = -ph(v(xinputs.inp_p7) - v(xinputs.inn_p7))/(2*pi*100e6)*1e12
  let delay_dtop = -ph(v(xinputs.inp_dtop) - v(xinputs.inn_dtop))/(2*pi*100e6)*1e12
  echo "$&level $&delay_dbot $&delay_p0 $&delay_p1 $&delay_p2 $&delay_p3 $&delay_p4 $&delay_p5 $&delay_p6 $&delay_p7 $&delay_dtop" >> diff_delay.txt
  setplot const
  let index = index + 1
end
.endc

.end
