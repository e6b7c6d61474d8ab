model comparators: own offset of 31 comparators over one slow staircase each
* ==============================================================================
* comparators.sp  offsets of 31 clocked comparators on their tap resistances
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.option klu reltol=@RELTOL@

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The input climbs one step a clock from -v_half to +v_half around each
* comparator's own centre.  Each step lands about 1.1 ns after the comparators'
* clock edge, clear of the kick-back, and has nearly 4 ns to settle through the
* tap resistance before the next edge.

.param vcm       = @COMMON_MODE@
.param period    = 5n
.param v_step    = @V_STEP@
.param v_half    = @V_HALF@
.param steps     = {2*v_half/v_step}
.param t_fall    = 50p
.param t_ramp    = 12.5n
.param t_span    = {steps*period}
.param t_stop    = {t_ramp + t_span + 2.5n}
.param saw       = {v_step*(period - t_fall)/period}
.csparam t_ramp  = {t_ramp}
.csparam t_span  = {t_span}
.csparam v_step  = {v_step}
.csparam vdd     = {vdd}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Each side is a ramp less a sawtooth of the same slope, which leaves a
* staircase of one step a clock.

vsupply  supply   0      {vdd}
rsupply  supply   vdda   1
vssa     vssa     0      0
vlow     low      0      0

vrampp   ramp_p   0      pwl(0 {vcm - v_half/2} {t_ramp} {vcm - v_half/2} {t_ramp + t_span} {vcm + v_half/2})
vsawp    inp_s    ramp_p pulse(0 {-saw/2} {t_ramp} {period - t_fall} {t_fall} 0 {period})
vrampn   ramp_n   0      pwl(0 {vcm + v_half/2} {t_ramp} {vcm + v_half/2} {t_ramp + t_span} {vcm - v_half/2})
vsawn    inn_s    ramp_n pulse(0 {saw/2} {t_ramp} {period - t_fall} {t_fall} 0 {period})

vclock   clk_s    0      pulse(0 {vdd} 1n 100p 100p 2.4n {period})
rclock   clk_s    clk    50

* ------------------------------------------------------------------------------
* Comparator on a string tap
* ------------------------------------------------------------------------------
* Each tap is its Thevenin resistance at tt, from the preamp loads and strings:
* 40.1 kohm at a direct tap, 25.1 kohm at a quarter tap, 19.6 kohm at a
* midpoint, 42.6 and 43.4 kohm at the end strings' taps.  The centre shifts
* the staircase that this comparator sees.

.subckt tap_comparator inp inn clk out vdda vssa source=20k centre=0
vshiftp    shifted_p  inp   {centre/2}
vshiftn    shifted_n  inn   {-centre/2}
rinp       shifted_p  cp    {source}
rinn       shifted_n  cn    {source}
xcomp      cp  cn  clk  out  outb  vdda  vssa  comparator
cwire_cp   cp         vssa  5f
cwire_cn   cn         vssa  5f
cwire_out  out        vssa  5f
.ends

* ------------------------------------------------------------------------------
* Clock driver and comparators T1 to T31
* ------------------------------------------------------------------------------

xclock  clk   low   clkc  clkl  vdda  vssa  clock_driver
cwire_clkc  clkc  vssa  80f
cwire_clkl  clkl  vssa  5f

xt1   inp_s  inn_s  clkc  out1   vdda  vssa  tap_comparator  source=43.4k  centre=@CENTRE_1@
xt2   inp_s  inn_s  clkc  out2   vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_2@
xt3   inp_s  inn_s  clkc  out3   vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_3@
xt4   inp_s  inn_s  clkc  out4   vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_4@
xt5   inp_s  inn_s  clkc  out5   vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_5@
xt6   inp_s  inn_s  clkc  out6   vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_6@
xt7   inp_s  inn_s  clkc  out7   vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_7@
xt8   inp_s  inn_s  clkc  out8   vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_8@
xt9   inp_s  inn_s  clkc  out9   vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_9@
xt10  inp_s  inn_s  clkc  out10  vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_10@
xt11  inp_s  inn_s  clkc  out11  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_11@
xt12  inp_s  inn_s  clkc  out12  vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_12@
xt13  inp_s  inn_s  clkc  out13  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_13@
xt14  inp_s  inn_s  clkc  out14  vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_14@
xt15  inp_s  inn_s  clkc  out15  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_15@
xt16  inp_s  inn_s  clkc  out16  vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_16@
xt17  inp_s  inn_s  clkc  out17  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_17@
xt18  inp_s  inn_s  clkc  out18  vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_18@
xt19  inp_s  inn_s  clkc  out19  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_19@
xt20  inp_s  inn_s  clkc  out20  vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_20@
xt21  inp_s  inn_s  clkc  out21  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_21@
xt22  inp_s  inn_s  clkc  out22  vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_22@
xt23  inp_s  inn_s  clkc  out23  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_23@
xt24  inp_s  inn_s  clkc  out24  vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_24@
xt25  inp_s  inn_s  clkc  out25  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_25@
xt26  inp_s  inn_s  clkc  out26  vdda  vssa  tap_comparator  source=40.1k  centre=@CENTRE_26@
xt27  inp_s  inn_s  clkc  out27  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_27@
xt28  inp_s  inn_s  clkc  out28  vdda  vssa  tap_comparator  source=19.6k  centre=@CENTRE_28@
xt29  inp_s  inn_s  clkc  out29  vdda  vssa  tap_comparator  source=25.1k  centre=@CENTRE_29@
xt30  inp_s  inn_s  clkc  out30  vdda  vssa  tap_comparator  source=42.6k  centre=@CENTRE_30@
xt31  inp_s  inn_s  clkc  out31  vdda  vssa  tap_comparator  source=43.4k  centre=@CENTRE_31@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(inp_s) v(inn_s) v(clkc) v(xt16.xcomp.drainp) v(xt16.xcomp.drainn)
+ @m.xt16.xcomp.xminp.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xt16.xcomp.xminn.msky130_fd_pr__nfet_01v8_lvt[gm]
+ v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)
+ v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20) v(out21)
+ v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28) v(out29) v(out30) v(out31)
run
print t_ramp t_span v_step vdd > @RUN@_schedule.txt
let diff = v(inp_s) - v(inn_s)
let drains = (v(xt16.xcomp.drainp) + v(xt16.xcomp.drainn))/2
let gm_pair = (@m.xt16.xcomp.xminp.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xt16.xcomp.xminn.msky130_fd_pr__nfet_01v8_lvt[gm])/2
wrdata @RUN@_timing.txt v(clkc) diff drains gm_pair
wrdata @RUN@.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8)
+ v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18)
+ v(out19) v(out20) v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28)
+ v(out29) v(out30) v(out31)
quit
.endc
.end
