Flash5 logic co-simulation smoke test
* ==============================================================================
* cosim_smoke.sp  flash_logic in ngspice with a comparator model
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/logic_cosim.spice
.option num_threads=1
.temp 27

.param supply = 1.8
.param ramp_start = 1.0u
.param ramp_stop  = 1.32u

* Offsets in trim steps. A positive offset raises the preamp's trip point,
* so the search stores the largest code below 8.5 - offset.
.param offset0 =   0.0
.param offset1 =   1.3
.param offset2 =  -1.3
.param offset3 =   2.6
.param offset4 =  -3.4
.param offset5 =   0.4
.param offset6 =  -0.6
.param offset7 =   6.1

* ------------------------------------------------------------------------------
* Bench inverters
* ------------------------------------------------------------------------------

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

.subckt select_load
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ vdd vss
x0  s0  sb0  vdd vss bench_inverter
x1  s1  sb1  vdd vss bench_inverter
x2  s2  sb2  vdd vss bench_inverter
x3  s3  sb3  vdd vss bench_inverter
x4  s4  sb4  vdd vss bench_inverter
x5  s5  sb5  vdd vss bench_inverter
x6  s6  sb6  vdd vss bench_inverter
x7  s7  sb7  vdd vss bench_inverter
x8  s8  sb8  vdd vss bench_inverter
x9  s9  sb9  vdd vss bench_inverter
x10 s10 sb10 vdd vss bench_inverter
x11 s11 sb11 vdd vss bench_inverter
x12 s12 sb12 vdd vss bench_inverter
x13 s13 sb13 vdd vss bench_inverter
x14 s14 sb14 vdd vss bench_inverter
x15 s15 sb15 vdd vss bench_inverter
.ends select_load

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------

vsupply  supply_source 0     {supply}
rsupply  supply_source VDDA  1

vclock   clock_source  0     pulse(0 {supply} 0.1n 100p 100p 2.4n 5n)
rclock   clock_source  clock 50
xclock   clock CLKL VDDA 0 bench_inverter

vreset   reset_source  0     pwl(0 0 20n 0 20.1n {supply})
rreset   reset_source  RST_N 50
vpd      pd_source     0     0
rpd      pd_source     PD    50
vstart   start_source  0     {supply}
rstart   start_source  CAL_START 50

* ------------------------------------------------------------------------------
* Comparator model
* ------------------------------------------------------------------------------

* Input in LSB, with threshold n at n. Each comparator decides on the clock
* edge and holds until the next, which gives the one clock of latency.
* In calibration, comparator 4m+2 follows preamp m's trim code instead.
vramp    ramp 0 pwl(0 0 {ramp_start} 0 {ramp_stop} 32)

bdecide1  level1  0 v = {supply} * u(v(ramp) - 1)
bdecide2  level2  0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset0} - (8*u(v(TRIM3)-{supply/2}) + 4*u(v(TRIM2)-{supply/2}) + 2*u(v(TRIM1)-{supply/2}) + u(v(TRIM0)-{supply/2})))
+   : u(v(ramp) - 2))
bdecide3  level3  0 v = {supply} * u(v(ramp) - 3)
bdecide4  level4  0 v = {supply} * u(v(ramp) - 4)
bdecide5  level5  0 v = {supply} * u(v(ramp) - 5)
bdecide6  level6  0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset1} - (8*u(v(TRIM7)-{supply/2}) + 4*u(v(TRIM6)-{supply/2}) + 2*u(v(TRIM5)-{supply/2}) + u(v(TRIM4)-{supply/2})))
+   : u(v(ramp) - 6))
bdecide7  level7  0 v = {supply} * u(v(ramp) - 7)
bdecide8  level8  0 v = {supply} * u(v(ramp) - 8)
bdecide9  level9  0 v = {supply} * u(v(ramp) - 9)
bdecide10 level10 0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset2} - (8*u(v(TRIM11)-{supply/2}) + 4*u(v(TRIM10)-{supply/2}) + 2*u(v(TRIM9)-{supply/2}) + u(v(TRIM8)-{supply/2})))
+   : u(v(ramp) - 10))
bdecide11 level11 0 v = {supply} * u(v(ramp) - 11)
bdecide12 level12 0 v = {supply} * u(v(ramp) - 12)
bdecide13 level13 0 v = {supply} * u(v(ramp) - 13)
bdecide14 level14 0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset3} - (8*u(v(TRIM15)-{supply/2}) + 4*u(v(TRIM14)-{supply/2}) + 2*u(v(TRIM13)-{supply/2}) + u(v(TRIM12)-{supply/2})))
+   : u(v(ramp) - 14))
bdecide15 level15 0 v = {supply} * u(v(ramp) - 15)
bdecide16 level16 0 v = {supply} * u(v(ramp) - 16)
bdecide17 level17 0 v = {supply} * u(v(ramp) - 17)
bdecide18 level18 0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset4} - (8*u(v(TRIM19)-{supply/2}) + 4*u(v(TRIM18)-{supply/2}) + 2*u(v(TRIM17)-{supply/2}) + u(v(TRIM16)-{supply/2})))
+   : u(v(ramp) - 18))
bdecide19 level19 0 v = {supply} * u(v(ramp) - 19)
bdecide20 level20 0 v = {supply} * u(v(ramp) - 20)
bdecide21 level21 0 v = {supply} * u(v(ramp) - 21)
bdecide22 level22 0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset5} - (8*u(v(TRIM23)-{supply/2}) + 4*u(v(TRIM22)-{supply/2}) + 2*u(v(TRIM21)-{supply/2}) + u(v(TRIM20)-{supply/2})))
+   : u(v(ramp) - 22))
bdecide23 level23 0 v = {supply} * u(v(ramp) - 23)
bdecide24 level24 0 v = {supply} * u(v(ramp) - 24)
bdecide25 level25 0 v = {supply} * u(v(ramp) - 25)
bdecide26 level26 0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset6} - (8*u(v(TRIM27)-{supply/2}) + 4*u(v(TRIM26)-{supply/2}) + 2*u(v(TRIM25)-{supply/2}) + u(v(TRIM24)-{supply/2})))
+   : u(v(ramp) - 26))
bdecide27 level27 0 v = {supply} * u(v(ramp) - 27)
bdecide28 level28 0 v = {supply} * u(v(ramp) - 28)
bdecide29 level29 0 v = {supply} * u(v(ramp) - 29)
bdecide30 level30 0 v = {supply} * (v(CAL) > {supply/2}
+   ? u(8.5 - {offset7} - (8*u(v(TRIM31)-{supply/2}) + 4*u(v(TRIM30)-{supply/2}) + 2*u(v(TRIM29)-{supply/2}) + u(v(TRIM28)-{supply/2})))
+   : u(v(ramp) - 30))
bdecide31 level31 0 v = {supply} * u(v(ramp) - 31)

.model bench_in   adc_bridge (in_low={supply/2}  in_high={supply/2}  rise_delay=10p  fall_delay=10p)
.model bench_out  dac_bridge (out_low=0  out_high={supply}  t_rise=100p  t_fall=100p)
.model bench_flop d_dff      (clk_delay=150p  rise_delay=10p  fall_delay=10p)

aclock [CLKL] [dclock] bench_in
alevel [
+ level31 level30 level29 level28 level27 level26 level25 level24
+ level23 level22 level21 level20 level19 level18 level17 level16
+ level15 level14 level13 level12 level11 level10 level9 level8
+ level7 level6 level5 level4 level3 level2 level1
+ ] [
+ dlevel31 dlevel30 dlevel29 dlevel28 dlevel27 dlevel26 dlevel25 dlevel24
+ dlevel23 dlevel22 dlevel21 dlevel20 dlevel19 dlevel18 dlevel17 dlevel16
+ dlevel15 dlevel14 dlevel13 dlevel12 dlevel11 dlevel10 dlevel9 dlevel8
+ dlevel7 dlevel6 dlevel5 dlevel4 dlevel3 dlevel2 dlevel1
+ ] bench_in
aflop31 dlevel31 dclock NULL NULL dtherm31 NULL bench_flop
aflop30 dlevel30 dclock NULL NULL dtherm30 NULL bench_flop
aflop29 dlevel29 dclock NULL NULL dtherm29 NULL bench_flop
aflop28 dlevel28 dclock NULL NULL dtherm28 NULL bench_flop
aflop27 dlevel27 dclock NULL NULL dtherm27 NULL bench_flop
aflop26 dlevel26 dclock NULL NULL dtherm26 NULL bench_flop
aflop25 dlevel25 dclock NULL NULL dtherm25 NULL bench_flop
aflop24 dlevel24 dclock NULL NULL dtherm24 NULL bench_flop
aflop23 dlevel23 dclock NULL NULL dtherm23 NULL bench_flop
aflop22 dlevel22 dclock NULL NULL dtherm22 NULL bench_flop
aflop21 dlevel21 dclock NULL NULL dtherm21 NULL bench_flop
aflop20 dlevel20 dclock NULL NULL dtherm20 NULL bench_flop
aflop19 dlevel19 dclock NULL NULL dtherm19 NULL bench_flop
aflop18 dlevel18 dclock NULL NULL dtherm18 NULL bench_flop
aflop17 dlevel17 dclock NULL NULL dtherm17 NULL bench_flop
aflop16 dlevel16 dclock NULL NULL dtherm16 NULL bench_flop
aflop15 dlevel15 dclock NULL NULL dtherm15 NULL bench_flop
aflop14 dlevel14 dclock NULL NULL dtherm14 NULL bench_flop
aflop13 dlevel13 dclock NULL NULL dtherm13 NULL bench_flop
aflop12 dlevel12 dclock NULL NULL dtherm12 NULL bench_flop
aflop11 dlevel11 dclock NULL NULL dtherm11 NULL bench_flop
aflop10 dlevel10 dclock NULL NULL dtherm10 NULL bench_flop
aflop9  dlevel9  dclock NULL NULL dtherm9  NULL bench_flop
aflop8  dlevel8  dclock NULL NULL dtherm8  NULL bench_flop
aflop7  dlevel7  dclock NULL NULL dtherm7  NULL bench_flop
aflop6  dlevel6  dclock NULL NULL dtherm6  NULL bench_flop
aflop5  dlevel5  dclock NULL NULL dtherm5  NULL bench_flop
aflop4  dlevel4  dclock NULL NULL dtherm4  NULL bench_flop
aflop3  dlevel3  dclock NULL NULL dtherm3  NULL bench_flop
aflop2  dlevel2  dclock NULL NULL dtherm2  NULL bench_flop
aflop1  dlevel1  dclock NULL NULL dtherm1  NULL bench_flop
atherm [
+ dtherm31 dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24
+ dtherm23 dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16
+ dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8
+ dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1
+ ] [
+ THERM31 THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24
+ THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16
+ THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ ] bench_out

* ------------------------------------------------------------------------------
* Logic and select loads
* ------------------------------------------------------------------------------

xlogic CLKL RST_N PD CAL_START
+ THERM31 THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24
+ THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16
+ THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ CODE4 CODE3 CODE2 CODE1 CODE0 CAL CAL_DONE CORE_PD
+ SEL127 SEL126 SEL125 SEL124 SEL123 SEL122 SEL121 SEL120
+ SEL119 SEL118 SEL117 SEL116 SEL115 SEL114 SEL113 SEL112
+ SEL111 SEL110 SEL109 SEL108 SEL107 SEL106 SEL105 SEL104
+ SEL103 SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96
+ SEL95 SEL94 SEL93 SEL92 SEL91 SEL90 SEL89 SEL88
+ SEL87 SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80
+ SEL79 SEL78 SEL77 SEL76 SEL75 SEL74 SEL73 SEL72
+ SEL71 SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56
+ SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48
+ SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40
+ SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32
+ SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24
+ SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24
+ TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16
+ TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VDDA 0 logic_cosim vdd={supply}

xload0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 VDDA 0 select_load
xload1 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 VDDA 0 select_load
xload2 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47
+ selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47 VDDA 0 select_load
xload3 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63
+ selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63 VDDA 0 select_load
xload4 SEL64 SEL65 SEL66 SEL67 SEL68 SEL69 SEL70 SEL71 SEL72 SEL73 SEL74 SEL75 SEL76 SEL77 SEL78 SEL79
+ selb64 selb65 selb66 selb67 selb68 selb69 selb70 selb71 selb72 selb73 selb74 selb75 selb76 selb77 selb78 selb79 VDDA 0 select_load
xload5 SEL80 SEL81 SEL82 SEL83 SEL84 SEL85 SEL86 SEL87 SEL88 SEL89 SEL90 SEL91 SEL92 SEL93 SEL94 SEL95
+ selb80 selb81 selb82 selb83 selb84 selb85 selb86 selb87 selb88 selb89 selb90 selb91 selb92 selb93 selb94 selb95 VDDA 0 select_load
xload6 SEL96 SEL97 SEL98 SEL99 SEL100 SEL101 SEL102 SEL103 SEL104 SEL105 SEL106 SEL107 SEL108 SEL109 SEL110 SEL111
+ selb96 selb97 selb98 selb99 selb100 selb101 selb102 selb103 selb104 selb105 selb106 selb107 selb108 selb109 selb110 selb111 VDDA 0 select_load
xload7 SEL112 SEL113 SEL114 SEL115 SEL116 SEL117 SEL118 SEL119 SEL120 SEL121 SEL122 SEL123 SEL124 SEL125 SEL126 SEL127
+ selb112 selb113 selb114 selb115 selb116 selb117 selb118 selb119 selb120 selb121 selb122 selb123 selb124 selb125 selb126 selb127 VDDA 0 select_load

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save CLKL CAL CAL_DONE CODE4 CODE3 CODE2 CODE1 CODE0 TRIM31 TRIM30
save TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18
save TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6
save TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 selb0 selb1 selb2 selb3 selb4 selb5
save selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17
save selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29
save selb30 selb31 selb32 selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41
save selb42 selb43 selb44 selb45 selb46 selb47 selb48 selb49 selb50 selb51 selb52 selb53
save selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61 selb62 selb63 selb64 selb65
save selb66 selb67 selb68 selb69 selb70 selb71 selb72 selb73 selb74 selb75 selb76 selb77
save selb78 selb79 selb80 selb81 selb82 selb83 selb84 selb85 selb86 selb87 selb88 selb89
save selb90 selb91 selb92 selb93 selb94 selb95 selb96 selb97 selb98 selb99 selb100 selb101
save selb102 selb103 selb104 selb105 selb106 selb107 selb108 selb109 selb110 selb111 selb112 selb113
save selb114 selb115 selb116 selb117 selb118 selb119 selb120 selb121 selb122 selb123 selb124 selb125
save selb126 selb127

tran 5n 1.35u
rusage trantime

* The checks below take 0.9 V as the logic threshold, so the deck runs at 1.8 V.

* calibration window
meas tran cal_on  when v(CAL)=0.9 rise=1
meas tran cal_off when v(CAL)=0.9 fall=1
meas tran done_at when v(CAL_DONE)=0.9 rise=1
let cal_mode_ns = (cal_off - cal_on) * 1e9
let cal_done_us = done_at * 1e6
print cal_mode_ns
print cal_done_us

* stored codes against the offsets above
let last = length(time) - 1
compose expected values 8 7 9 5 11 8 9 2
let stored = expected * 0
let trim_errors = 0
let m = 0
repeat 8
  let b0 = 4 * m
  let b1 = b0 + 1
  let b2 = b0 + 2
  let b3 = b0 + 3
  let stored[m] = 8 * (v(TRIM$&b3)[last] gt 0.9) + 4 * (v(TRIM$&b2)[last] gt 0.9) + 2 * (v(TRIM$&b1)[last] gt 0.9) + (v(TRIM$&b0)[last] gt 0.9)
  let trim_errors = trim_errors + (stored[m] ne expected[m])
  let m = m + 1
end
let trim_p0 = stored[0]
let trim_p1 = stored[1]
let trim_p2 = stored[2]
let trim_p3 = stored[3]
let trim_p4 = stored[4]
let trim_p5 = stored[5]
let trim_p6 = stored[6]
let trim_p7 = stored[7]
print trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5 trim_p6 trim_p7
print trim_errors

* select inverters, one low output a preamp at its stored code
let select_errors = 0
let m = 0
repeat 8
  let low_count = 0
  let low_code = 0
  let c = 0
  repeat 16
    let i = 16 * m + c
    let low = v(selb$&i)[last] lt 0.9
    let low_count = low_count + low
    let low_code = low_code + low * c
    let c = c + 1
  end
  let select_errors = select_errors + (low_count ne 1) + (low_code ne stored[m])
  let m = m + 1
end
print select_errors

* encoder over the ramp, one sample a clock
linearize CODE4 CODE3 CODE2 CODE1 CODE0
let codes = 16 * (v(CODE4) gt 0.9) + 8 * (v(CODE3) gt 0.9) + 4 * (v(CODE2) gt 0.9) + 2 * (v(CODE1) gt 0.9) + (v(CODE0) gt 0.9)
let ramp_codes = codes[196,269]
let steps = ramp_codes[1,73] - ramp_codes[0,72]
let code_min = vecmin(ramp_codes)
let code_max = vecmax(ramp_codes)
let code_up_steps = mean(steps eq 1) * length(steps)
let code_bad_steps = mean((steps lt 0) + (steps gt 1)) * length(steps)
print code_min code_max code_up_steps code_bad_steps
.endc

.end
