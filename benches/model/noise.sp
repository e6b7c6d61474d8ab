model noise: preamp noise as loaded in the converter, comparator input pair noise
* ==============================================================================
* noise.sp  preamp and comparator noise densities
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/slice.spice

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
* P3 sits at -2 LSB at code 8, so the input is held there and P3 is balanced.
* Bench resistors carry noisy=0: only the converter's own devices make noise.

.param vcm       = 1.0
.param lsb       = 31.25m
.param v_input   = {-2*lsb}
.csparam vdd     = {vdd}

vsupply  supply     0          {vdd}
rsupply  supply     vdda       1         noisy=0
vssa     vssa       0          0
vlow     low        0          0
vsel     sel_on     0          {vdd}
vrefh    refh       0          1.25
rrefh    refh       vrefh      10        noisy=0
vrefl    refl       0          0.75
rrefl    refl       vrefl      10        noisy=0
vmode    mode_s     0          0
* Series gates at the pumped level, which the boost bench holds at or above
* 2 vdd - 0.15 V at every corner
vgate      vgate        0     {2*vdd - 0.15}
rmode    mode_s     cal        100       noisy=0

* Bias source of 20 uA and 1 Mohm that saturates near 1.8 V
ibias    0          ibias_pin  20u
rbias    ibias_pin  0          1meg      noisy=0
dclamp   ibias_pin  clamp      bench_diode
vclamp   clamp      0          1.2
.model bench_diode d(is=1e-15 n=1)

* Converter input, only its positive side carrying the test signal
vinp_s   inp_s      0          {vcm + v_input/2}  ac 1
rinp     inp_s      vinp       50        noisy=0
vinn_s   inn_s      0          {vcm - v_input/2}
rinn     inn_s      vinn       50        noisy=0

* Converter clock held low, comparators precharged
vclock   clk_s      0          0
rclock   clk_s      clk        50        noisy=0

* ------------------------------------------------------------------------------
* Ladder, bias, gain loop and clock driver
* ------------------------------------------------------------------------------

xladder vrefh vrefl t128 t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114
+ t113 t112 t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94
+ t93 t92 t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70
+ t69 t68 t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46
+ t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22
+ t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 low vdda vssa ladder
xbias   ibias_pin nbias low vdda vssa bias
xloop   t72 t56 t64 t96 t32 nbias vtail low vdda vssa gain_loop
xclock  clk low clkc clkl vdda vssa clock_driver

cwire_vinp   vinp   vssa  60f
cwire_vinn   vinn   vssa  60f
cwire_vtail  vtail  vssa  50f
cwire_clkc   clkc   vssa  80f
cwire_clkl   clkl   vssa  5f
cwire_cal    cal    vssa  30f

* ------------------------------------------------------------------------------
* P3 between its neighbours, each on the strings and comparators of the converter
* ------------------------------------------------------------------------------

xp2 vinp vinn t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32
+ t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96
+ low low low low low low low sel_on low low low low low low low low
+ t41 t88 cal vgate vtail low clkc outp2 outn2 outp3 outn3 th13 th12 th11 th10 vdda vssa slice_schematic

xp3 vinp vinn t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ low low low low low low low sel_on low low low low low low low low
+ t57 t72 cal vgate vtail low clkc outp3 outn3 outp4 outn4 th17 th16 th15 th14 vdda vssa slice_schematic

xswitch4 vinp vinn t72 t55 cal vgate inp4 inn4 vdda vssa input_switch
xtaps4 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ low low low low low low low sel_on low low low low low low low low
+ refp4 refn4 vdda vssa tap_select
xpreamp4 inp4 inn4 refp4 refn4 outp4 outn4 vtail low vdda vssa preamp
cwire_inp4   inp4   vssa  10f
cwire_inn4   inn4   vssa  10f
cwire_refp4  refp4  vssa  20f
cwire_refn4  refn4  vssa  20f
cwire_outp4  outp4  vssa  10f
cwire_outn4  outn4  vssa  10f

* ------------------------------------------------------------------------------
* Comparator with its clock pin held part way up
* ------------------------------------------------------------------------------
* At a clock level high enough to start the tail, the precharge devices still
* hold the drains up, so the input pair conducts in saturation as it does while
* it integrates.  The control block sets the level and the input common mode.

vcompp   comparator_p  0            1.0  ac 1
vcompn   comparator_n  0            1.0  ac 1
vlevel   level_s       0            0.7
rlevel   level_s       clock_level  50   noisy=0
xnoise   comparator_p comparator_n clock_level noise_out noise_outb vdda vssa comparator
cwire_noise_out  noise_out  vssa  5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Input common mode of the comparators: P3's outputs at balance
op
let common_mode = (v(outp3) + v(outn3))/2
let preamp_offset = v(outp3) - v(outn3)
set common_mode = "$&common_mode"
set preamp_offset = "$&preamp_offset"
alter vcompp dc = $common_mode
alter vcompn dc = $common_mode

* Clock level at which the comparator's drains sit at half the supply, by
* bisection.  A sweep would cross the level where the drains collapse and a
* balanced latch needs gmin stepping at every point above it.
setplot const
let half = vdd/2
let low = 0.4
let high = 1.1
let count = 0
while count < 10
  let middle = (low + high)/2
  alter vlevel dc = $&middle
  op
  let trial = (v(xnoise.drainp) + v(xnoise.drainn))/2
  set trial = "$&trial"
  setplot const
  let trial = $trial
  if trial > half
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
let clock_level = (low + high)/2
set clock_level = "$&clock_level"
alter vlevel dc = $clock_level
op
let drain_level = (v(xnoise.drainp) + v(xnoise.drainn))/2
let gm_p = @m.xnoise.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_n = @m.xnoise.xminn.msky130_fd_pr__nfet_01v8_lvt[gm]
set drain_level = "$&drain_level"
set gm_p = "$&gm_p"
set gm_n = "$&gm_n"

* Each input device's noise at 100 MHz, referred to its own gate
noise v(xnoise.drainp, xnoise.drainn) vcompp lin 1 100meg 100meg 1
let density_p = onoise.m.xnoise.xminp.msky130_fd_pr__nfet_01v8_lvt*inoise_spectrum/onoise_spectrum
set density_p = "$&density_p"
noise v(xnoise.drainp, xnoise.drainn) vcompn lin 1 100meg 100meg 1
let density_n = onoise.m.xnoise.xminn.msky130_fd_pr__nfet_01v8_lvt*inoise_spectrum/onoise_spectrum
set density_n = "$&density_n"

* Preamp output noise and its input-referred density
noise v(outp3, outn3) vinp_s dec 10 1k 100g
setplot previous
wrdata noise_preamp.txt onoise_spectrum inoise_spectrum

echo "common_mode = $common_mode" > noise_values.txt
echo "preamp_offset = $preamp_offset" >> noise_values.txt
echo "clock_level = $clock_level" >> noise_values.txt
echo "drain_level = $drain_level" >> noise_values.txt
echo "gm_p = $gm_p" >> noise_values.txt
echo "gm_n = $gm_n" >> noise_values.txt
echo "density_p = $density_p" >> noise_values.txt
echo "density_n = $density_n" >> noise_values.txt
setplot const
echo "vdd = $&vdd" >> noise_values.txt
quit
.endc
.end
