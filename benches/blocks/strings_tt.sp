interpolation strings, tap voltages and delays at tt
* ==============================================================================
* strings_tt.sp  string tap voltages and array tap delays, tt
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/interp_string.spice
.include build/netlist/half_string.spice
.option num_threads=1
.temp 27

* ------------------------------------------------------------------------------
* Static case, preamp A at +250 mV and preamp B at -250 mV behind 3.3 kohm
* ------------------------------------------------------------------------------

VSTATICAP  static_ap_source  0          1.425
VSTATICAN  static_an_source  0          1.175
VSTATICBP  static_bp_source  0          1.175
VSTATICBN  static_bn_source  0          1.425
RSTATICAP  static_ap_source  static_ap  3.3k
RSTATICAN  static_an_source  static_an  3.3k
RSTATICBP  static_bp_source  static_bp  3.3k
RSTATICBN  static_bn_source  static_bn  3.3k

XSTATIC static_ap static_an static_bp static_bn
+ static_tp3 static_tp2 static_tp1 static_tp0 static_tn3 static_tn2 static_tn1 static_tn0 0 interp_string
XSTATICHALF static_ap static_an static_bp static_bn
+ static_half_tp1 static_half_tp0 static_half_tn1 static_half_tn0 0 half_string

* ------------------------------------------------------------------------------
* Whole array, every preamp from -50 mV to +50 mV at 1 ns
* ------------------------------------------------------------------------------

* preamp output: 3.3 kohm load and an estimated 20 fF of drain capacitance
.subckt preamp_output source_p source_n outp outn
RLOADP   source_p  outp  3.3k
RLOADN   source_n  outn  3.3k
CDRAINP  outp      0     20f
CDRAINN  outn      0     20f
.ends

.subckt comparator_input inp inn
CGATEP  inp  0  15f
CGATEN  inn  0  15f
.ends

VSTEPP  step_p_source  0  pwl(0 1.275 1n 1.275 1.1n 1.325)
VSTEPN  step_n_source  0  pwl(0 1.325 1n 1.325 1.1n 1.275)
XOUTPUTBOTTOM  step_p_source step_n_source bottom_p bottom_n preamp_output
XOUTPUTP0      step_p_source step_n_source p0_p p0_n preamp_output
XOUTPUTP1      step_p_source step_n_source p1_p p1_n preamp_output
XOUTPUTP2      step_p_source step_n_source p2_p p2_n preamp_output
XOUTPUTP3      step_p_source step_n_source p3_p p3_n preamp_output
XOUTPUTP4      step_p_source step_n_source p4_p p4_n preamp_output
XOUTPUTP5      step_p_source step_n_source p5_p p5_n preamp_output
XOUTPUTP6      step_p_source step_n_source p6_p p6_n preamp_output
XOUTPUTP7      step_p_source step_n_source p7_p p7_n preamp_output
XOUTPUTTOP     step_p_source step_n_source top_p top_n preamp_output

* bottom dummy, P0 to P7, top dummy; the bottom dummy's own tap is no threshold
XHALFBOTTOM bottom_p bottom_n p0_p p0_n tp1 unused_p tn1 unused_n 0 half_string
XSTRING0    p0_p p0_n p1_p p1_n tp5 tp4 tp3 tp2 tn5 tn4 tn3 tn2 0 interp_string
XSTRING1    p1_p p1_n p2_p p2_n tp9 tp8 tp7 tp6 tn9 tn8 tn7 tn6 0 interp_string
XSTRING2    p2_p p2_n p3_p p3_n tp13 tp12 tp11 tp10 tn13 tn12 tn11 tn10 0 interp_string
XSTRING3    p3_p p3_n p4_p p4_n tp17 tp16 tp15 tp14 tn17 tn16 tn15 tn14 0 interp_string
XSTRING4    p4_p p4_n p5_p p5_n tp21 tp20 tp19 tp18 tn21 tn20 tn19 tn18 0 interp_string
XSTRING5    p5_p p5_n p6_p p6_n tp25 tp24 tp23 tp22 tn25 tn24 tn23 tn22 0 interp_string
XSTRING6    p6_p p6_n p7_p p7_n tp29 tp28 tp27 tp26 tn29 tn28 tn27 tn26 0 interp_string
XHALFTOP    p7_p p7_n top_p top_n tp31 tp30 tn31 tn30 0 half_string

XINPUT1     tp1 tn1 comparator_input
XINPUT2     tp2 tn2 comparator_input
XINPUT3     tp3 tn3 comparator_input
XINPUT4     tp4 tn4 comparator_input
XINPUT5     tp5 tn5 comparator_input
XINPUT6     tp6 tn6 comparator_input
XINPUT7     tp7 tn7 comparator_input
XINPUT8     tp8 tn8 comparator_input
XINPUT9     tp9 tn9 comparator_input
XINPUT10    tp10 tn10 comparator_input
XINPUT11    tp11 tn11 comparator_input
XINPUT12    tp12 tn12 comparator_input
XINPUT13    tp13 tn13 comparator_input
XINPUT14    tp14 tn14 comparator_input
XINPUT15    tp15 tn15 comparator_input
XINPUT16    tp16 tn16 comparator_input
XINPUT17    tp17 tn17 comparator_input
XINPUT18    tp18 tn18 comparator_input
XINPUT19    tp19 tn19 comparator_input
XINPUT20    tp20 tn20 comparator_input
XINPUT21    tp21 tn21 comparator_input
XINPUT22    tp22 tn22 comparator_input
XINPUT23    tp23 tn23 comparator_input
XINPUT24    tp24 tn24 comparator_input
XINPUT25    tp25 tn25 comparator_input
XINPUT26    tp26 tn26 comparator_input
XINPUT27    tp27 tn27 comparator_input
XINPUT28    tp28 tn28 comparator_input
XINPUT29    tp29 tn29 comparator_input
XINPUT30    tp30 tn30 comparator_input
XINPUT31    tp31 tn31 comparator_input

.control
set num_threads=1

* static taps
op
let a_mv               = (v(static_ap)-v(static_an))*1e3
let b_mv               = (v(static_bp)-v(static_bn))*1e3
let tap0_mv            = (v(static_tp0)-v(static_tn0))*1e3
let tap1_mv            = (v(static_tp1)-v(static_tn1))*1e3
let tap2_mv            = (v(static_tp2)-v(static_tn2))*1e3
let tap3_mv            = (v(static_tp3)-v(static_tn3))*1e3
let half_tap0_mv       = (v(static_half_tp0)-v(static_half_tn0))*1e3
let half_tap1_mv       = (v(static_half_tp1)-v(static_half_tn1))*1e3
let tap1_error_mv      = tap1_mv-(3*a_mv+b_mv)/4
let tap2_error_mv      = tap2_mv-(a_mv+b_mv)/2
let tap3_error_mv      = tap3_mv-(a_mv+3*b_mv)/4
let half_tap1_error_mv = half_tap1_mv-(a_mv+b_mv)/2
echo "a_mv = $&a_mv"
echo "b_mv = $&b_mv"
echo "tap0_mv = $&tap0_mv"
echo "tap1_mv = $&tap1_mv"
echo "tap2_mv = $&tap2_mv"
echo "tap3_mv = $&tap3_mv"
echo "tap1_error_mv = $&tap1_error_mv"
echo "tap2_error_mv = $&tap2_error_mv"
echo "tap3_error_mv = $&tap3_error_mv"
echo "half_tap0_mv = $&half_tap0_mv"
echo "half_tap1_mv = $&half_tap1_mv"
echo "half_tap1_error_mv = $&half_tap1_error_mv"

* threshold delays from the source midpoint at 1.05 ns
save tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
save tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
save tp17 tn17 tp18 tn18 tp19 tn19 tp20 tn20 tp21 tn21 tp22 tn22 tp23 tn23 tp24 tn24
save tp25 tn25 tp26 tn26 tp27 tn27 tp28 tn28 tp29 tn29 tp30 tn30 tp31 tn31
tran 1p 4n
let delay_max     = 0
let delay_min     = 1e6
let delay_sum     = 0
let delay_squares = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tap = v(tp$n)-v(tn$n)
  meas tran crossing when tap=0 rise=1
  let delay_ps = (crossing-1.05n)*1e12
  echo "delay_ps_t$n = $&delay_ps"
  let delay_sum     = delay_sum+delay_ps
  let delay_squares = delay_squares+delay_ps*delay_ps
  if delay_ps > delay_max
    let delay_max = delay_ps
  end
  if delay_ps < delay_min
    let delay_min = delay_ps
  end
end
let delay_mean_ps   = delay_sum/31
let delay_rms_ps    = sqrt(delay_squares/31-delay_mean_ps*delay_mean_ps)
let delay_spread_ps = delay_max-delay_min
echo "delay_mean_ps = $&delay_mean_ps"
echo "delay_rms_ps = $&delay_rms_ps"
echo "delay_spread_ps = $&delay_spread_ps"
.endc

.end
