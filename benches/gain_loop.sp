gain_loop bench
* ------------------------------------------------------------------------------
* gain_loop.sp  gain loop margin, start-up and settled gain
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ladder.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/gain_loop.spice
.option num_threads=1
.option klu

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

* PD released at 0.1 ns with VTAIL held at VDDA by .ic, asserted at 300 ns, released
* again at 500 ns with VTAIL pulled to VSSA. The dc value serves the AC analysis.
vpd_source    pd_source     0             dc 0 pwl(0 {vdd} 0.1n 0 300n 0 300.1n {vdd} 500n {vdd} 500.1n 0)
rpd           pd_source     pd            50
.ic v(vtail)={vdd}

* ------------------------------------------------------------------------------
* Ladder, bias and loop
* ------------------------------------------------------------------------------

xladder vrefh vrefl t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113
+ t112 t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92
+ t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68
+ t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44
+ t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 pd vdda_array 0 ladder

xbias   ibias nbias pd vdda 0 bias
xloop   t72 t56 t64 t96 t32 nbias vtail pd vdda 0 gain_loop

* ------------------------------------------------------------------------------
* VTAIL load: eight preamps and two dummies at mid-scale input
* ------------------------------------------------------------------------------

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
* Loop break
* ------------------------------------------------------------------------------

* The loop lies wholly inside gain_loop, so the second AC run opens it by shorting
* the replica outputs to ground through 1 F, which leaves the operating point alone.
* A current into VTAIL then gives the return ratio T = Z_open / Z_closed - 1.
iinject       0               vtail       dc 0 ac 1u
cbreakp       xloop.replica_p 0           1e-18
cbreakn       xloop.replica_n 0           1e-18

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vtail

* Loop gain
ac dec 40 1k 3g
alter cbreakp 1
alter cbreakn 1
ac dec 40 1k 3g
let loop_gain = v(vtail) / ac1.v(vtail) - 1
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac dc_loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let phase_margin = 180 + unity_phase
echo "phase_margin_deg = $&phase_margin"
alter cbreakp 1e-18
alter cbreakn 1e-18

* Start-up from VTAIL at VDDA and at VSSA
* Settled means that the replica gain stays within 1 % of its value at the end of the phase.
save vtail xloop.replica_p xloop.replica_n t72 t56 vsupply#branch varray#branch
tran 0.1n 800n
let gain_replica = (v(xloop.replica_p) - v(xloop.replica_n)) / (v(t72) - v(t56))
wrdata startup.txt gain_replica v(vtail)
meas tran gain_high find gain_replica at=295n
meas tran gain_low find gain_replica at=795n
let error_high = abs(gain_replica / gain_high - 1) * (time lt 295n)
let error_low = abs(gain_replica / gain_low - 1) * (time gt 500n)
meas tran settle_high when error_high=0.01 cross=last
meas tran settle_low when error_low=0.01 cross=last
let start_high = settle_high * 1e9
let start_low = (settle_low - 500n) * 1e9
let start = start_high
if start_low > start_high
  let start = start_low
end
echo "start_high_ns = $&start_high"
echo "start_low_ns = $&start_low"
echo "start_ns = $&start"

* Settled gain and supply current
meas tran loop_current avg vsupply#branch from=700n to=790n
meas tran array_current avg varray#branch from=700n to=790n
meas tran vtail_settled avg v(vtail) from=700n to=790n
let supply_ma = -loop_current * 1e3
let array_ma = -array_current * 1e3
echo "gain = $&gain_low"
echo "supply_current_ma = $&supply_ma"
echo "array_current_ma = $&array_ma"
.endc

.end
