model bench: averaging network from each preamp input to each comparator
* ==============================================================================
* network.sp  gain and delay from preamp inputs to comparator inputs
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* Every node at a first operating point of this netlist, so that later ones
* need no gmin stepping
.include @NODESETS@

.param vcm     = 1.0
.param ref_low = 0.75
.param segment = {0.5/128}

* Each preamp's zero crossing, from the unloaded transfer of the same sample
.param u_dbot = @U_DBOT@
.param u_p0   = @U_P0@
.param u_p1   = @U_P1@
.param u_p2   = @U_P2@
.param u_p3   = @U_P3@
.param u_p4   = @U_P4@
.param u_p5   = @U_P5@
.param u_p6   = @U_P6@
.param u_p7   = @U_P7@
.param u_dtop = @U_DTOP@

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
* the input common mode at 1.0 V.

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

* wire load of a differential net pair
.subckt wire_pair p n params: c=5f
cp  p  0  {c}
cn  n  0  {c}
.ends wire_pair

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
* Preamps at their code-8 references, each on its own input
* ------------------------------------------------------------------------------
* Same order as in the ladder_preamps bench, so that a mismatch sample draws the
* same devices in both decks.

vu_dbot u_dbot  0  dc {u_dbot}  ac 0
vu_p0   u_p0    0  dc {u_p0}    ac 0
vu_p1   u_p1    0  dc {u_p1}    ac 0
vu_p2   u_p2    0  dc {u_p2}    ac 0
vu_p3   u_p3    0  dc {u_p3}    ac 0
vu_p4   u_p4    0  dc {u_p4}    ac 0
vu_p5   u_p5    0  dc {u_p5}    ac 0
vu_p6   u_p6    0  dc {u_p6}    ac 0
vu_p7   u_p7    0  dc {u_p7}    ac 0
vu_dtop u_dtop  0  dc {u_dtop}  ac 0
xdbot u_dbot outp_dbot outn_dbot vtail pd vdda driven_preamp ref_p={ref_low}                   ref_n={ref_low + 127*segment}
xp0   u_p0   outp_p0   outn_p0   vtail pd vdda driven_preamp ref_p={ref_low + 8*segment}       ref_n={ref_low + 120*segment}
xp1   u_p1   outp_p1   outn_p1   vtail pd vdda driven_preamp ref_p={ref_low + 24*segment}      ref_n={ref_low + 104*segment}
xp2   u_p2   outp_p2   outn_p2   vtail pd vdda driven_preamp ref_p={ref_low + 40*segment}      ref_n={ref_low + 88*segment}
xp3   u_p3   outp_p3   outn_p3   vtail pd vdda driven_preamp ref_p={ref_low + 56*segment}      ref_n={ref_low + 72*segment}
xp4   u_p4   outp_p4   outn_p4   vtail pd vdda driven_preamp ref_p={ref_low + 72*segment}      ref_n={ref_low + 56*segment}
xp5   u_p5   outp_p5   outn_p5   vtail pd vdda driven_preamp ref_p={ref_low + 88*segment}      ref_n={ref_low + 40*segment}
xp6   u_p6   outp_p6   outn_p6   vtail pd vdda driven_preamp ref_p={ref_low + 104*segment}     ref_n={ref_low + 24*segment}
xp7   u_p7   outp_p7   outn_p7   vtail pd vdda driven_preamp ref_p={ref_low + 120*segment}     ref_n={ref_low + 8*segment}
xdtop u_dtop outp_dtop outn_dtop vtail pd vdda driven_preamp ref_p={ref_low + 128*segment}     ref_n={ref_low + segment}

* ------------------------------------------------------------------------------
* Interpolation and half strings
* ------------------------------------------------------------------------------
* Taps of Pm's string are T(4m+2) (direct) to T(4m+5).  The bottom dummy's direct
* tap stays open, as in the converter.

xhalf_dbot  outp_dbot outn_dbot outp_p0   outn_p0   cp1 open_p          cn1 open_n          0 half_string
xstring_p0  outp_p0   outn_p0   outp_p1   outn_p1   cp5 cp4 cp3 cp2     cn5 cn4 cn3 cn2     0 interp_string
xstring_p1  outp_p1   outn_p1   outp_p2   outn_p2   cp9 cp8 cp7 cp6     cn9 cn8 cn7 cn6     0 interp_string
xstring_p2  outp_p2   outn_p2   outp_p3   outn_p3   cp13 cp12 cp11 cp10 cn13 cn12 cn11 cn10 0 interp_string
xstring_p3  outp_p3   outn_p3   outp_p4   outn_p4   cp17 cp16 cp15 cp14 cn17 cn16 cn15 cn14 0 interp_string
xstring_p4  outp_p4   outn_p4   outp_p5   outn_p5   cp21 cp20 cp19 cp18 cn21 cn20 cn19 cn18 0 interp_string
xstring_p5  outp_p5   outn_p5   outp_p6   outn_p6   cp25 cp24 cp23 cp22 cn25 cn24 cn23 cn22 0 interp_string
xstring_p6  outp_p6   outn_p6   outp_p7   outn_p7   cp29 cp28 cp27 cp26 cn29 cn28 cn27 cn26 0 interp_string
xhalf_p7    outp_p7   outn_p7   outp_dtop outn_dtop cp31 cp30           cn31 cn30           0 half_string

* ------------------------------------------------------------------------------
* Comparators with their clock held low
* ------------------------------------------------------------------------------

vclock   clock_source  0    0
rclock   clock_source  clk  50
xclock   clk pd clkc clkl vdda 0 clock_driver

xcomp1   cp1   cn1   clkc out1   outb1   vdda 0 comparator
xcomp2   cp2   cn2   clkc out2   outb2   vdda 0 comparator
xcomp3   cp3   cn3   clkc out3   outb3   vdda 0 comparator
xcomp4   cp4   cn4   clkc out4   outb4   vdda 0 comparator
xcomp5   cp5   cn5   clkc out5   outb5   vdda 0 comparator
xcomp6   cp6   cn6   clkc out6   outb6   vdda 0 comparator
xcomp7   cp7   cn7   clkc out7   outb7   vdda 0 comparator
xcomp8   cp8   cn8   clkc out8   outb8   vdda 0 comparator
xcomp9   cp9   cn9   clkc out9   outb9   vdda 0 comparator
xcomp10  cp10  cn10  clkc out10  outb10  vdda 0 comparator
xcomp11  cp11  cn11  clkc out11  outb11  vdda 0 comparator
xcomp12  cp12  cn12  clkc out12  outb12  vdda 0 comparator
xcomp13  cp13  cn13  clkc out13  outb13  vdda 0 comparator
xcomp14  cp14  cn14  clkc out14  outb14  vdda 0 comparator
xcomp15  cp15  cn15  clkc out15  outb15  vdda 0 comparator
xcomp16  cp16  cn16  clkc out16  outb16  vdda 0 comparator
xcomp17  cp17  cn17  clkc out17  outb17  vdda 0 comparator
xcomp18  cp18  cn18  clkc out18  outb18  vdda 0 comparator
xcomp19  cp19  cn19  clkc out19  outb19  vdda 0 comparator
xcomp20  cp20  cn20  clkc out20  outb20  vdda 0 comparator
xcomp21  cp21  cn21  clkc out21  outb21  vdda 0 comparator
xcomp22  cp22  cn22  clkc out22  outb22  vdda 0 comparator
xcomp23  cp23  cn23  clkc out23  outb23  vdda 0 comparator
xcomp24  cp24  cn24  clkc out24  outb24  vdda 0 comparator
xcomp25  cp25  cn25  clkc out25  outb25  vdda 0 comparator
xcomp26  cp26  cn26  clkc out26  outb26  vdda 0 comparator
xcomp27  cp27  cn27  clkc out27  outb27  vdda 0 comparator
xcomp28  cp28  cn28  clkc out28  outb28  vdda 0 comparator
xcomp29  cp29  cn29  clkc out29  outb29  vdda 0 comparator
xcomp30  cp30  cn30  clkc out30  outb30  vdda 0 comparator
xcomp31  cp31  cn31  clkc out31  outb31  vdda 0 comparator

* ------------------------------------------------------------------------------
* Wire loads of the slice levels
* ------------------------------------------------------------------------------

xwire_dbot  outp_dbot outn_dbot wire_pair c=10f
xwire_p0    outp_p0   outn_p0   wire_pair c=23f
xwire_p1    outp_p1   outn_p1   wire_pair c=23f
xwire_p2    outp_p2   outn_p2   wire_pair c=23f
xwire_p3    outp_p3   outn_p3   wire_pair c=23f
xwire_p4    outp_p4   outn_p4   wire_pair c=23f
xwire_p5    outp_p5   outn_p5   wire_pair c=23f
xwire_p6    outp_p6   outn_p6   wire_pair c=23f
xwire_p7    outp_p7   outn_p7   wire_pair c=10f
xwire_dtop  outp_dtop outn_dtop wire_pair c=10f
xwire_t1    cp1       cn1       wire_pair c=5f
xwire_t2    cp2       cn2       wire_pair c=5f
xwire_t3    cp3       cn3       wire_pair c=5f
xwire_t4    cp4       cn4       wire_pair c=5f
xwire_t5    cp5       cn5       wire_pair c=5f
xwire_t6    cp6       cn6       wire_pair c=5f
xwire_t7    cp7       cn7       wire_pair c=5f
xwire_t8    cp8       cn8       wire_pair c=5f
xwire_t9    cp9       cn9       wire_pair c=5f
xwire_t10   cp10      cn10      wire_pair c=5f
xwire_t11   cp11      cn11      wire_pair c=5f
xwire_t12   cp12      cn12      wire_pair c=5f
xwire_t13   cp13      cn13      wire_pair c=5f
xwire_t14   cp14      cn14      wire_pair c=5f
xwire_t15   cp15      cn15      wire_pair c=5f
xwire_t16   cp16      cn16      wire_pair c=5f
xwire_t17   cp17      cn17      wire_pair c=5f
xwire_t18   cp18      cn18      wire_pair c=5f
xwire_t19   cp19      cn19      wire_pair c=5f
xwire_t20   cp20      cn20      wire_pair c=5f
xwire_t21   cp21      cn21      wire_pair c=5f
xwire_t22   cp22      cn22      wire_pair c=5f
xwire_t23   cp23      cn23      wire_pair c=5f
xwire_t24   cp24      cn24      wire_pair c=5f
xwire_t25   cp25      cn25      wire_pair c=5f
xwire_t26   cp26      cn26      wire_pair c=5f
xwire_t27   cp27      cn27      wire_pair c=5f
xwire_t28   cp28      cn28      wire_pair c=5f
xwire_t29   cp29      cn29      wire_pair c=5f
xwire_t30   cp30      cn30      wire_pair c=5f
xwire_t31   cp31      cn31      wire_pair c=5f

* ------------------------------------------------------------------------------
* Bias check and AC runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

save v(outp_dbot) v(outn_dbot) v(outp_p0) v(outn_p0) v(outp_p1) v(outn_p1) v(outp_p2) v(outn_p2)
+ v(outp_p3) v(outn_p3) v(outp_p4) v(outn_p4) v(outp_p5) v(outn_p5) v(outp_p6) v(outn_p6)
+ v(outp_p7) v(outn_p7) v(outp_dtop) v(outn_dtop) v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3)
+ v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9)
+ v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15)
+ v(cp16) v(cn16) v(cp17) v(cn17) v(cp18) v(cn18) v(cp19) v(cn19) v(cp20) v(cn20) v(cp21) v(cn21)
+ v(cp22) v(cn22) v(cp23) v(cn23) v(cp24) v(cn24) v(cp25) v(cn25) v(cp26) v(cn26) v(cp27) v(cn27)
+ v(cp28) v(cn28) v(cp29) v(cn29) v(cp30) v(cn30) v(cp31) v(cn31) v(vtail)

* Each preamp output should sit at zero with every preamp at its own crossing
op
let residual_dbot = v(outp_dbot) - v(outn_dbot)
let residual_p0   = v(outp_p0) - v(outn_p0)
let residual_p1   = v(outp_p1) - v(outn_p1)
let residual_p2   = v(outp_p2) - v(outn_p2)
let residual_p3   = v(outp_p3) - v(outn_p3)
let residual_p4   = v(outp_p4) - v(outn_p4)
let residual_p5   = v(outp_p5) - v(outn_p5)
let residual_p6   = v(outp_p6) - v(outn_p6)
let residual_p7   = v(outp_p7) - v(outn_p7)
let residual_dtop = v(outp_dtop) - v(outn_dtop)
echo "residual_dbot = $&residual_dbot"
echo "residual_p0 = $&residual_p0"
echo "residual_p1 = $&residual_p1"
echo "residual_p2 = $&residual_p2"
echo "residual_p3 = $&residual_p3"
echo "residual_p4 = $&residual_p4"
echo "residual_p5 = $&residual_p5"
echo "residual_p6 = $&residual_p6"
echo "residual_p7 = $&residual_p7"
echo "residual_dtop = $&residual_dtop"
let vtail = v(vtail)
echo "vtail = $&vtail"

* One preamp input at a time
foreach element dbot p0 p1 p2 p3 p4 p5 p6 p7 dtop
  alter vu_{$element} acmag = 1
  ac dec 10 1k 100meg
  let d1  = v(cp1) - v(cn1)
  let d2  = v(cp2) - v(cn2)
  let d3  = v(cp3) - v(cn3)
  let d4  = v(cp4) - v(cn4)
  let d5  = v(cp5) - v(cn5)
  let d6  = v(cp6) - v(cn6)
  let d7  = v(cp7) - v(cn7)
  let d8  = v(cp8) - v(cn8)
  let d9  = v(cp9) - v(cn9)
  let d10 = v(cp10) - v(cn10)
  let d11 = v(cp11) - v(cn11)
  let d12 = v(cp12) - v(cn12)
  let d13 = v(cp13) - v(cn13)
  let d14 = v(cp14) - v(cn14)
  let d15 = v(cp15) - v(cn15)
  let d16 = v(cp16) - v(cn16)
  let d17 = v(cp17) - v(cn17)
  let d18 = v(cp18) - v(cn18)
  let d19 = v(cp19) - v(cn19)
  let d20 = v(cp20) - v(cn20)
  let d21 = v(cp21) - v(cn21)
  let d22 = v(cp22) - v(cn22)
  let d23 = v(cp23) - v(cn23)
  let d24 = v(cp24) - v(cn24)
  let d25 = v(cp25) - v(cn25)
  let d26 = v(cp26) - v(cn26)
  let d27 = v(cp27) - v(cn27)
  let d28 = v(cp28) - v(cn28)
  let d29 = v(cp29) - v(cn29)
  let d30 = v(cp30) - v(cn30)
  let d31 = v(cp31) - v(cn31)
  wrdata network_{$element}.txt d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+  d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
  alter vu_{$element} acmag = 0
end
.endc

.end
