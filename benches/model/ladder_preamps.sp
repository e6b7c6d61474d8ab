model bench: reference ladder, gain loop and the ten preamps' DC transfer
* ==============================================================================
* ladder_preamps.sp  reference ladder and unloaded preamp transfer curves
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* Every node at a first operating point of this netlist, so that later ones
* need no gmin stepping
.include @NODESETS@

* From the nodesets Newton stops within reltol of the solution, which left
* 0.5 mV on the preamp curves at the project's 1e-3
.option reltol=1e-5

.param vcm     = 1.0
.param ref_low = 0.75
.param segment = {0.5/128}

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------

vsupply  supply     0      {vdd}
rsupply  supply     vdda   1
vrefh    refh       0      1.25
rrefh    refh       vrefh  10
vrefl    refl       0      0.75
rrefl    refl       vrefl  10
vpd      pd_source  0      0
rpd      pd_source  pd     50

* 20 uA source of 1 Mohm that saturates near 1.8 V
ibias    0          ibias  20u
rbias    ibias      0      1meg
dclamp   ibias      clamp  dbench
vclamp   clamp      0      1.2
.model dbench d(is=1e-15 n=1)

* ------------------------------------------------------------------------------
* Preamp on bench inputs and references
* ------------------------------------------------------------------------------
* u is the preamp's input less its reference, (INP - INN) - (REFP - REFN), with
* the input common mode at 1.0 V.  Outputs carry the preamp's own loads only.

.subckt driven_preamp u outp outn vtail pd vdda params: ref_p=1 ref_n=1
einp     inp_source   0     vol='vcm + (ref_p - ref_n + v(u))/2'
einn     inn_source   0     vol='vcm - (ref_p - ref_n + v(u))/2'
vrefp    refp_source  0     {ref_p}
vrefn    refn_source  0     {ref_n}
rinp     inp_source   inp   10
rinn     inn_source   inn   10
rrefp    refp_source  refp  10
rrefn    refn_source  refn  10
xpreamp  inp inn refp refn outp outn vtail pd vdda 0 preamp
.ends driven_preamp

* ------------------------------------------------------------------------------
* Ladder, bias and gain loop
* ------------------------------------------------------------------------------

xladder vrefh vrefl t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113
+ t112 t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92
+ t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68
+ t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44
+ t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 pd vdda 0 ladder
xbias    ibias nbias pd vdda 0 bias
xloop    t72 t56 t64 t96 t32 nbias vtail pd vdda 0 gain_loop

* ------------------------------------------------------------------------------
* Preamps at their code-8 references, all on one input sweep
* ------------------------------------------------------------------------------
* The network bench instantiates these in the same order, so that a mismatch
* sample draws the same devices in both decks.

vu    u  0  0
xdbot u outp_dbot outn_dbot vtail pd vdda driven_preamp ref_p={ref_low}              ref_n={ref_low + 127*segment}
xp0   u outp_p0   outn_p0   vtail pd vdda driven_preamp ref_p={ref_low + 8*segment}  ref_n={ref_low + 120*segment}
xp1   u outp_p1   outn_p1   vtail pd vdda driven_preamp ref_p={ref_low + 24*segment} ref_n={ref_low + 104*segment}
xp2   u outp_p2   outn_p2   vtail pd vdda driven_preamp ref_p={ref_low + 40*segment} ref_n={ref_low + 88*segment}
xp3   u outp_p3   outn_p3   vtail pd vdda driven_preamp ref_p={ref_low + 56*segment} ref_n={ref_low + 72*segment}
xp4   u outp_p4   outn_p4   vtail pd vdda driven_preamp ref_p={ref_low + 72*segment} ref_n={ref_low + 56*segment}
xp5   u outp_p5   outn_p5   vtail pd vdda driven_preamp ref_p={ref_low + 88*segment} ref_n={ref_low + 40*segment}
xp6   u outp_p6   outn_p6   vtail pd vdda driven_preamp ref_p={ref_low + 104*segment} ref_n={ref_low + 24*segment}
xp7   u outp_p7   outn_p7   vtail pd vdda driven_preamp ref_p={ref_low + 120*segment} ref_n={ref_low + 8*segment}
xdtop u outp_dtop outn_dtop vtail pd vdda driven_preamp ref_p={ref_low + 128*segment} ref_n={ref_low + segment}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

save v(u) v(vtail)
+ v(outp_dbot) v(outn_dbot) v(outp_p0) v(outn_p0) v(outp_p1) v(outn_p1) v(outp_p2) v(outn_p2)
+ v(outp_p3) v(outn_p3) v(outp_p4) v(outn_p4) v(outp_p5) v(outn_p5) v(outp_p6) v(outn_p6)
+ v(outp_p7) v(outn_p7) v(outp_dtop) v(outn_dtop)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28)
+ v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42)
+ v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56)
+ v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63) v(t64) v(t65) v(t66) v(t67) v(t68) v(t69) v(t70)
+ v(t71) v(t72) v(t73) v(t74) v(t75) v(t76) v(t77) v(t78) v(t79) v(t80) v(t81) v(t82) v(t83) v(t84)
+ v(t85) v(t86) v(t87) v(t88) v(t89) v(t90) v(t91) v(t92) v(t93) v(t94) v(t95) v(t96) v(t97) v(t98)
+ v(t99) v(t100) v(t101) v(t102) v(t103) v(t104) v(t105) v(t106) v(t107) v(t108) v(t109) v(t110)
+ v(t111) v(t112) v(t113) v(t114) v(t115) v(t116) v(t117) v(t118) v(t119) v(t120) v(t121) v(t122)
+ v(t123) v(t124) v(t125) v(t126) v(t127) v(t128)

dc vu -0.3 0.3 0.002

* Differential outputs
let out_dbot = v(outp_dbot) - v(outn_dbot)
let out_p0   = v(outp_p0) - v(outn_p0)
let out_p1   = v(outp_p1) - v(outn_p1)
let out_p2   = v(outp_p2) - v(outn_p2)
let out_p3   = v(outp_p3) - v(outn_p3)
let out_p4   = v(outp_p4) - v(outn_p4)
let out_p5   = v(outp_p5) - v(outn_p5)
let out_p6   = v(outp_p6) - v(outn_p6)
let out_p7   = v(outp_p7) - v(outn_p7)
let out_dtop = v(outp_dtop) - v(outn_dtop)
wrdata preamps.txt v(u) out_dbot out_p0 out_p1 out_p2 out_p3 out_p4 out_p5 out_p6 out_p7 out_dtop

* Ladder and tail bias, which no preamp input moves
wrdata ladder.txt v(vtail) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
+ v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25)
+ v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39)
+ v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53)
+ v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63) v(t64) v(t65) v(t66) v(t67)
+ v(t68) v(t69) v(t70) v(t71) v(t72) v(t73) v(t74) v(t75) v(t76) v(t77) v(t78) v(t79) v(t80) v(t81)
+ v(t82) v(t83) v(t84) v(t85) v(t86) v(t87) v(t88) v(t89) v(t90) v(t91) v(t92) v(t93) v(t94) v(t95)
+ v(t96) v(t97) v(t98) v(t99) v(t100) v(t101) v(t102) v(t103) v(t104) v(t105) v(t106) v(t107)
+ v(t108) v(t109) v(t110) v(t111) v(t112) v(t113) v(t114) v(t115) v(t116) v(t117) v(t118) v(t119)
+ v(t120) v(t121) v(t122) v(t123) v(t124) v(t125) v(t126) v(t127) v(t128)
.endc

.end
