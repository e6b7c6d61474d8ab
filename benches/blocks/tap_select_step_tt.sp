tap_select settling from code 0 to code 8 at tt
* ==============================================================================
* tap_select_step_tt.sp  trim step settling into a preamp gate, tt
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/ladder.spice
.include build/netlist/tap_select.spice
.option num_threads=1
.temp 27

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VSUPPLY  vdda_source   0      1.8
RSUPPLY  vdda_source   vdda   1
VHIGH    vrefh_source  0      1.25
RHIGH    vrefh_source  vrefh  10
VLOW     vrefl_source  0      0.75
RLOW     vrefl_source  vrefl  10

* ------------------------------------------------------------------------------
* Select lines, code 0 to code 8 at 1 ns
* ------------------------------------------------------------------------------

VCODE0   sel0_source   0      pwl(0 1.8 1n 1.8 1.1n 0)
RCODE0   sel0_source   sel0   100
VCODE8   sel8_source   0      pwl(0 0 1n 0 1.1n 1.8)
RCODE8   sel8_source   sel8   100
RSEL1    sel1          0      100
RSEL2    sel2          0      100
RSEL3    sel3          0      100
RSEL4    sel4          0      100
RSEL5    sel5          0      100
RSEL6    sel6          0      100
RSEL7    sel7          0      100
RSEL9    sel9          0      100
RSEL10   sel10         0      100
RSEL11   sel11         0      100
RSEL12   sel12         0      100
RSEL13   sel13         0      100
RSEL14   sel14         0      100
RSEL15   sel15         0      100

* ------------------------------------------------------------------------------
* Ladder, multiplexer of preamp 3 and its loads
* ------------------------------------------------------------------------------

XLADDER vrefh vrefl
+ t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112 t111 t110
+ t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92 t91 t90 t89 t88
+ t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ 0 vdda 0 ladder

XSELECT
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ refp refn vdda 0 tap_select

* preamp input gates, channel held at the tail level for the largest capacitance
VDRAIN   drain  0  1.45
VTAIL    tail   0  0.4
XGATEP   drain  refp  tail  0  sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGATEN   drain  refn  tail  0  sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CWIREP   refp   0  20f
CWIREN   refn   0  20f

.control
set num_threads=1
save refp refn
tran 5p 40n
let final_p = refp[length(refp)-1]
let final_n = refn[length(refn)-1]
let error_p = abs(refp-final_p)
let error_n = abs(refn-final_n)
meas tran refp_error_v  find error_p at=5.4n
meas tran refn_error_v  find error_n at=5.4n
meas tran refp_settle_s when error_p=0.5m cross=last
meas tran refn_settle_s when error_n=0.5m cross=last
let refp_error_mv   = refp_error_v*1e3
let refn_error_mv   = refn_error_v*1e3
let refp_settle_ns  = refp_settle_s*1e9-1
let refn_settle_ns  = refn_settle_s*1e9-1
let refp_step_mv    = (final_p-refp[0])*1e3
let refn_step_mv    = (final_n-refn[0])*1e3
echo "refp_step_mv = $&refp_step_mv"
echo "refn_step_mv = $&refn_step_mv"
echo "refp_error_mv = $&refp_error_mv"
echo "refn_error_mv = $&refn_error_mv"
echo "refp_settle_ns = $&refp_settle_ns"
echo "refn_settle_ns = $&refn_settle_ns"
.endc

.end
