comparator delay, power and kick-back at ss_cold
* ==============================================================================
* comparator_delay_ss_cold.sp  comparator delay, power and kick-back, ss_cold
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/netlist/comparator.spice
.include build/netlist/clock_driver.spice
.option num_threads=1
.temp 0

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

VSUPPLY  vdda_source   0           1.62
RSUPPLY  vdda_source   vdda        1
VSMALL   vdda          vdda_small  0
VLARGE   vdda          vdda_large  0
VCLOCK   clock_source  0           pulse(0 1.62 1n 100p 100p 2.4n 5n)
RCLOCK   clock_source  clk         50
VPD      pd_source     0           0
RPD      pd_source     pd          50

* the other 29 comparators as their clock input capacitance, 10.4 fF each
XDRIVER  clk pd clkc clkl vdda 0 clock_driver
CLOAD    clkc  0  302f
CWIRE    clkc  0  100f
XBRIDGEP 0 clkl vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRIDGEN 0 clkl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Comparators under test, inputs alternating every cycle behind 20 kohm
* ------------------------------------------------------------------------------

* +-1 mV and +-100 mV around 1.1 V, changed 0.5 ns into the reset phase
VSMALLP  small_p_source  0  pulse(1.1005 1.0995 4n 100p 100p 4.9n 10n)
VSMALLN  small_n_source  0  pulse(1.0995 1.1005 4n 100p 100p 4.9n 10n)
RSMALLP  small_p_source  small_inp  20k
RSMALLN  small_n_source  small_inn  20k
XSMALL   small_inp small_inn clkc small_out small_outb vdda_small 0 comparator

VLARGEP  large_p_source  0  pulse(1.15 1.05 4n 100p 100p 4.9n 10n)
VLARGEN  large_n_source  0  pulse(1.05 1.15 4n 100p 100p 4.9n 10n)
RLARGEP  large_p_source  large_inp  20k
RLARGEN  large_n_source  large_inn  20k
XLARGE   large_inp large_inn clkc large_out large_outb vdda_large 0 comparator

* SR latch outputs into the logic bridges
CSMALLOUT   small_out   0  5f
CSMALLOUTB  small_outb  0  5f
CLARGEOUT   large_out   0  5f
CLARGEOUTB  large_outb  0  5f

.control
set num_threads=1
save clkc small_inp small_inn small_out large_out i(vsmall) i(vlarge)
tran 10p 31n

* decisions at the edges of 11 ns (OUT rises) and 16 ns (OUT falls)
meas tran clock_edge_rise  when v(clkc)=0.81 rise=1 td=10n
meas tran clock_edge_fall  when v(clkc)=0.81 rise=1 td=15n
meas tran small_rise       when v(small_out)=0.81 rise=1 td=10n
meas tran small_fall       when v(small_out)=0.81 fall=1 td=15n
meas tran small_rise_end   when v(small_out)=1.458 rise=1 td=10n
meas tran small_fall_end   when v(small_out)=0.162 fall=1 td=15n
meas tran large_rise       when v(large_out)=0.81 rise=1 td=10n
meas tran large_fall       when v(large_out)=0.81 fall=1 td=15n
meas tran small_current    avg i(vsmall) from=11n to=31n
meas tran large_current    avg i(vlarge) from=11n to=31n
meas tran input_high       max v(small_inp) from=11n to=16n
meas tran input_low        min v(small_inp) from=11n to=16n
let difference = v(small_inp)-v(small_inn)
meas tran residual find difference at=10.95n

let delay_1mv_rise_ps    = (small_rise-clock_edge_rise)*1e12
let delay_1mv_fall_ps    = (small_fall-clock_edge_fall)*1e12
let settled_1mv_rise_ps  = (small_rise_end-clock_edge_rise)*1e12
let settled_1mv_fall_ps  = (small_fall_end-clock_edge_fall)*1e12
let delay_100mv_rise_ps  = (large_rise-clock_edge_rise)*1e12
let delay_100mv_fall_ps  = (large_fall-clock_edge_fall)*1e12
let power_1mv_uw         = small_current*1.62*1e6
let power_100mv_uw       = large_current*1.62*1e6
let kickback_high_mv     = (input_high-1.1005)*1e3
let kickback_low_mv      = (input_low-1.1005)*1e3
let residual_error_uv    = (residual-1e-3)*1e6
echo "delay_1mv_rise_ps = $&delay_1mv_rise_ps"
echo "delay_1mv_fall_ps = $&delay_1mv_fall_ps"
echo "settled_1mv_rise_ps = $&settled_1mv_rise_ps"
echo "settled_1mv_fall_ps = $&settled_1mv_fall_ps"
echo "delay_100mv_rise_ps = $&delay_100mv_rise_ps"
echo "delay_100mv_fall_ps = $&delay_100mv_fall_ps"
echo "power_1mv_uw = $&power_1mv_uw"
echo "power_100mv_uw = $&power_100mv_uw"
echo "kickback_high_mv = $&kickback_high_mv"
echo "kickback_low_mv = $&kickback_low_mv"
echo "residual_error_uv = $&residual_error_uv"
.endc

.end
