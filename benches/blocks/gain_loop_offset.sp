gain_loop offset bench
* ------------------------------------------------------------------------------
* gain_loop_offset.sp  gain loop at ss_cold with +-5 mV replica offset
* ------------------------------------------------------------------------------

.param vdd=1.62
.option num_threads=1
.temp 0

* ------------------------------------------------------------------------------
* Models: ss transistors, high R and C
* ------------------------------------------------------------------------------

* The kit's ss section carries typical passives, so the slow corner is assembled
* here from its parts, as the sign-off corner ss_cold is.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice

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

* PD released from VTAIL at VDDA, asserted at 300 ns, released from VTAIL at VSSA at 400 ns
vpd_source    pd_source     0             dc 0 pwl(0 {vdd} 0.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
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

* Stand-in for the replica's own offset
voffset       replica_inp   t72           dc 0

xbias   ibias nbias pd vdda 0 bias
xloop   replica_inp t56 t64 t96 t32 nbias vtail pd vdda 0 gain_loop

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
save vtail replica_inp t56 xloop.replica_p xloop.replica_n
+ @m.xloop.xmdiode.msky130_fd_pr__nfet_01v8[id] @m.xloop.xmlim.msky130_fd_pr__pfet_01v8_lvt[id]

* The gain is taken against the replica's input with the offset, as the array sees it.
foreach offset -5 5
  let shift = $offset * 1e-3
  alter voffset dc = $&shift
  tran 0.1n 700n
  let gain = (v(xloop.replica_p) - v(xloop.replica_n)) / (v(replica_inp) - v(t56))
  * Diode current over clamp current: 1 means the loop has railed.
  let clamp_use = @m.xloop.xmdiode.msky130_fd_pr__nfet_01v8[id] / @m.xloop.xmlim.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran gain_high find gain at=295n
  meas tran gain_low find gain at=695n
  meas tran clamp_share find clamp_use at=695n
  meas tran vtail_final find v(vtail) at=695n
  let error_high = abs(gain / gain_high - 1) * (time lt 295n)
  let error_low = abs(gain / gain_low - 1) * (time gt 400n)
  meas tran settle_high when error_high=0.01 cross=last
  meas tran settle_low when error_low=0.01 cross=last
  let start_high = settle_high * 1e9
  let start_low = (settle_low - 400n) * 1e9
  echo "offset_mv = $offset"
  echo "gain = $&gain_low"
  echo "clamp_share = $&clamp_share"
  echo "start_high_ns = $&start_high"
  echo "start_low_ns = $&start_low"
end
.endc

.end
