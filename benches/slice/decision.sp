slice bench: decision delay of the drawn slice's own comparator at 1 mV overdrive
* ==============================================================================
* decision.sp  drawn slice at P3, its own comparator 1 mV either side
* ==============================================================================

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The slice settles for 198.5 ns.  The first run climbs 24 mV through P3's
* threshold at 0.25 mV a clock, and its first 1 from THERM0 places the
* threshold.  The second run holds the input 1 mV below it, steps 2 mV up
* and back down at CLK's falling edges, and times THERM0 from the next CLKC
* edge.
*
* The slice stands alone, so the bench feeds it.  The ladder span of P3's
* taps is 31 ohm segments, and the rest of the ladder and the references'
* 10 ohm sit in the end resistors.  VTAIL comes from 20 uA into a mirror
* that gives the gain loop's 0.72 V at tt.  BP and BN sit at P4's outputs
* for this input at tt, on 1.65 kohm.  VGATE sits at the boost block's level
* of 2 vdd - 0.15 V, which the boost bench holds.  CLKC comes from 50 ohm,
* loaded with the clock gates of the other 27 comparators.

.param vdd       = 1.8
.param lsb       = 31.25m
.param vcm       = 1.0
.param period    = 5n
.param t_settle  = 198.5n
.param t_span    = 480n
.param t_up      = 253.5n
.param t_down    = 268.5n
.param v_centre  = {-2*lsb}
.param v_half    = 12m
.param start     = {v_centre - v_half}
.param finish    = {v_centre + v_half}
.param step      = 0
.csparam vdd      = {vdd}
.csparam v_centre = {v_centre}
.csparam v_half   = {v_half}
.csparam t_settle = {t_settle}
.csparam t_span   = {t_span}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply  supply  0       {vdd}
rsupply  supply  vdda    1
vssa     vssa    0       0
vrefl    refl    0       0.75
rrefl    refl    t48     1498
vrefh    refh    0       1.25
rrefh    refh    t80     1498
ibias    0       vtail   20u
rbias    vtail   0       1meg
xbias    vtail   vtail   vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.5
vbp      bp_s    0       1.088
rbp      bp_s    outp4   1.65k
vbn      bn_s    0       1.577
rbn      bn_s    outn4   1.65k
vramp    diff    pulses  pwl(0 {start} {t_settle} {start} {t_settle+t_span} {finish})
vgate    vgate   0       {2*vdd - 0.15}
vsteps   pulses  0       pwl(0 0 {t_up} 0 {t_up+100p} {step} {t_down} {step} {t_down+100p} 0)
einp     inp_s   0       vol='vcm + v(diff)/2'
einn     inn_s   0       vol='vcm - v(diff)/2'
rinp     inp_s   vinp    50
rinn     inn_s   vinn    50
vclock   clk_s   0       pulse(0 {vdd} 1n 100p 100p 2.4n {period})
rclock   clk_s   clkc    50
vsel     sel_on  0       {vdd}
vlow     low     0       0

* ------------------------------------------------------------------------------
* Ladder span of P3's taps
* ------------------------------------------------------------------------------

rladder48  t48  t49  31
rladder49  t49  t50  31
rladder50  t50  t51  31
rladder51  t51  t52  31
rladder52  t52  t53  31
rladder53  t53  t54  31
rladder54  t54  t55  31
rladder55  t55  t56  31
rladder56  t56  t57  31
rladder57  t57  t58  31
rladder58  t58  t59  31
rladder59  t59  t60  31
rladder60  t60  t61  31
rladder61  t61  t62  31
rladder62  t62  t63  31
rladder63  t63  t64  31
rladder64  t64  t65  31
rladder65  t65  t66  31
rladder66  t66  t67  31
rladder67  t67  t68  31
rladder68  t68  t69  31
rladder69  t69  t70  31
rladder70  t70  t71  31
rladder71  t71  t72  31
rladder72  t72  t73  31
rladder73  t73  t74  31
rladder74  t74  t75  31
rladder75  t75  t76  31
rladder76  t76  t77  31
rladder77  t77  t78  31
rladder78  t78  t79  31
rladder79  t79  t80  31

* ------------------------------------------------------------------------------
* P3 drawn and extracted, at code 8
* ------------------------------------------------------------------------------

xp3 vinp vinn t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ low low low low low low low sel_on low low low low low low low low
+ t57 t72 low vgate vtail low clkc outp3 outn3 outp4 outn4 th3 th2 th1 th0 vdda vssa slice

* Each THERM drives a register input of the logic
xread0n  th0_b   th0     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xread0p  th0_b   th0     vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15
xread1n  th1_b   th1     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xread1p  th1_b   th1     vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15
xread2n  th2_b   th2     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xread2p  th2_b   th2     vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15
xread3n  th3_b   th3     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xread3p  th3_b   th3     vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15

* Clock gates of the other 27 comparators
xclockn  vssa    clkc    vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=27
xclockp  vdda    clkc    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 m=108

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.option klu
.tran 0.1n 688.5n

.control
set num_threads=1
save v(diff) v(clkc) v(th0)

* Threshold: the edge of the first 1 and the ramp between its neighbours
run
let half = vdd / 2
meas tran t_first when v(th0)=$&half rise=1 from=200n
let edge = 1n + 5n * floor((t_first - 1n) / 5n)
let trip = v_centre - v_half + 2 * v_half * (edge - t_settle) / t_span - 0.125m
let below = trip - 1m
alterparam start=$&below
alterparam finish=$&below
alterparam step=2m
set trip_value = "$&trip"
reset

* Delay: CLKC at mid-rail to THERM0 at mid-rail, rising and falling
tran 0.1n 280n
let half = vdd / 2
meas tran clock_up when v(clkc)=$&half rise=1 from=255n
meas tran therm_up when v(th0)=$&half rise=1 from=255n
meas tran clock_down when v(clkc)=$&half rise=1 from=270n
meas tran therm_down when v(th0)=$&half fall=1 from=270n
let rise_ns = 1e9 * (therm_up - clock_up)
let fall_ns = 1e9 * (therm_down - clock_down)
let delay_ns = (rise_ns + fall_ns) / 2 + abs(rise_ns - fall_ns) / 2
let trip_mv = 1e3 * $trip_value
print trip_mv rise_ns fall_ns delay_ns
quit
.endc
.end
