ladder end-switch drops and power-down current at ff_hot
* ==============================================================================
* ladder_dc_ff_hot.sp  ladder drops and power-down current, ff_hot
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include build/netlist/ladder.spice
.option num_threads=1
.temp 85

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VSUPPLY  vdda_source   0      1.98
RSUPPLY  vdda_source   vdda   1
VHIGH    vrefh_source  0      1.25
RHIGH    vrefh_source  vrefh  10
VLOW     vrefl_source  0      0.75
RLOW     vrefl_source  vrefl  10
VPD      pd_source     0      0
RPD      pd_source     pd     50

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------

XLADDER vrefh vrefl
+ t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112 t111 t110
+ t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92 t91 t90 t89 t88
+ t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ pd vdda 0 ladder

.control
set num_threads=1

* normal operation
op
let current_ua     = -i(vhigh)*1e6
let segment_ohm    = (v(t128)-v(t0))/(-i(vhigh))/128
let top_drop_mv    = (v(vrefh)-v(t128))*1e3
let bottom_drop_mv = (v(t0)-v(vrefl))*1e3
let mid_shift_mv   = (v(t64)-(v(vrefh)+v(vrefl))/2)*1e3
let thevenin_mid   = 64*64/128*segment_ohm
echo "ladder_current_ua = $&current_ua"
echo "segment_ohm = $&segment_ohm"
echo "top_switch_drop_mv = $&top_drop_mv"
echo "bottom_switch_drop_mv = $&bottom_drop_mv"
echo "mid_tap_shift_mv = $&mid_shift_mv"
echo "thevenin_mid_ohm = $&thevenin_mid"

* power-down
alter vpd dc = 1.98
op
let pd_vrefh_na = -i(vhigh)*1e9
let pd_vrefl_na = -i(vlow)*1e9
let pd_vdda_na  = -i(vsupply)*1e9
let pd_t64_mv   = v(t64)*1e3
echo "pd_vrefh_na = $&pd_vrefh_na"
echo "pd_vrefl_na = $&pd_vrefl_na"
echo "pd_vdda_na = $&pd_vdda_na"
echo "pd_t64_mv = $&pd_t64_mv"
.endc

.end
