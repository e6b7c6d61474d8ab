clock driver edges and delays with 31 comparators at tt
* ==============================================================================
* clock_driver_tt.sp  clock tree edges, delays and power-down, tt
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/clock_driver.spice
.include build/netlist/comparator.spice
.option num_threads=1
.temp 27

* ------------------------------------------------------------------------------
* Supplies, clock and power-down from 30 ns to 40 ns
* ------------------------------------------------------------------------------

VSUPPLY  vdda_source   0       1.8
RSUPPLY  vdda_source   vdda    1
VDRIVE   vdda          vdda_driver  0
VCLOCK   clock_source  0       pulse(0 1.8 1n 100p 100p 2.4n 5n)
RCLOCK   clock_source  clk     50
VPD      pd_source     0       pwl(0 0 30n 0 30.1n 1.8 40n 1.8 40.1n 0)
RPD      pd_source     pd      50

XDRIVER  clk pd clkc clkl vdda_driver 0 clock_driver
CWIRE    clkc  0  100f
XBRIDGEP 0 clkl vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRIDGEN 0 clkl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* 31 comparators, the first with its clock pin current measured
* ------------------------------------------------------------------------------

VQUIETP  quiet_p  0  1.105
VQUIETN  quiet_n  0  1.095
VPROBE   clkc  probe_clk  0
XPROBE   quiet_p quiet_n probe_clk probe_out probe_outb vdda 0 comparator
XLOAD1  quiet_p quiet_n clkc load1_out load1_outb vdda 0 comparator
XLOAD2  quiet_p quiet_n clkc load2_out load2_outb vdda 0 comparator
XLOAD3  quiet_p quiet_n clkc load3_out load3_outb vdda 0 comparator
XLOAD4  quiet_p quiet_n clkc load4_out load4_outb vdda 0 comparator
XLOAD5  quiet_p quiet_n clkc load5_out load5_outb vdda 0 comparator
XLOAD6  quiet_p quiet_n clkc load6_out load6_outb vdda 0 comparator
XLOAD7  quiet_p quiet_n clkc load7_out load7_outb vdda 0 comparator
XLOAD8  quiet_p quiet_n clkc load8_out load8_outb vdda 0 comparator
XLOAD9  quiet_p quiet_n clkc load9_out load9_outb vdda 0 comparator
XLOAD10 quiet_p quiet_n clkc load10_out load10_outb vdda 0 comparator
XLOAD11 quiet_p quiet_n clkc load11_out load11_outb vdda 0 comparator
XLOAD12 quiet_p quiet_n clkc load12_out load12_outb vdda 0 comparator
XLOAD13 quiet_p quiet_n clkc load13_out load13_outb vdda 0 comparator
XLOAD14 quiet_p quiet_n clkc load14_out load14_outb vdda 0 comparator
XLOAD15 quiet_p quiet_n clkc load15_out load15_outb vdda 0 comparator
XLOAD16 quiet_p quiet_n clkc load16_out load16_outb vdda 0 comparator
XLOAD17 quiet_p quiet_n clkc load17_out load17_outb vdda 0 comparator
XLOAD18 quiet_p quiet_n clkc load18_out load18_outb vdda 0 comparator
XLOAD19 quiet_p quiet_n clkc load19_out load19_outb vdda 0 comparator
XLOAD20 quiet_p quiet_n clkc load20_out load20_outb vdda 0 comparator
XLOAD21 quiet_p quiet_n clkc load21_out load21_outb vdda 0 comparator
XLOAD22 quiet_p quiet_n clkc load22_out load22_outb vdda 0 comparator
XLOAD23 quiet_p quiet_n clkc load23_out load23_outb vdda 0 comparator
XLOAD24 quiet_p quiet_n clkc load24_out load24_outb vdda 0 comparator
XLOAD25 quiet_p quiet_n clkc load25_out load25_outb vdda 0 comparator
XLOAD26 quiet_p quiet_n clkc load26_out load26_outb vdda 0 comparator
XLOAD27 quiet_p quiet_n clkc load27_out load27_outb vdda 0 comparator
XLOAD28 quiet_p quiet_n clkc load28_out load28_outb vdda 0 comparator
XLOAD29 quiet_p quiet_n clkc load29_out load29_outb vdda 0 comparator
XLOAD30 quiet_p quiet_n clkc load30_out load30_outb vdda 0 comparator

.control
set num_threads=1
save clk clkc clkl i(vprobe) i(vdrive)
tran 10p 50n

meas tran clkc_rise_s       trig v(clkc) val=0.18 rise=1 td=10n targ v(clkc) val=1.62 rise=1 td=10n
meas tran clkc_fall_s       trig v(clkc) val=1.62 fall=1 td=10n targ v(clkc) val=0.18 fall=1 td=10n
meas tran clkc_delay_s      trig v(clk) val=0.9 rise=1 td=10n targ v(clkc) val=0.9 rise=1 td=10n
meas tran clkc_delay_fall_s trig v(clk) val=0.9 fall=1 td=10n targ v(clkc) val=0.9 fall=1 td=10n
meas tran clkl_delay_s      trig v(clk) val=0.9 rise=1 td=10n targ v(clkl) val=0.9 rise=1 td=10n
meas tran clkl_delay_fall_s trig v(clk) val=0.9 fall=1 td=10n targ v(clkl) val=0.9 fall=1 td=10n
meas tran clock_charge      integ i(vprobe) from=10.5n to=13n
meas tran driver_current    avg i(vdrive) from=10.5n to=30.5n
meas tran pd_clkc_max       max v(clkc) from=32n to=40n
meas tran pd_clkl_max       max v(clkl) from=32n to=40n
meas tran restart_s         when v(clkc)=0.9 rise=1 td=40n

let clkc_rise_ps            = clkc_rise_s*1e12
let clkc_fall_ps            = clkc_fall_s*1e12
let delay_clk_clkc_ps       = clkc_delay_s*1e12
let delay_clk_clkc_fall_ps  = clkc_delay_fall_s*1e12
let delay_clk_clkl_ps       = clkl_delay_s*1e12
let delay_clk_clkl_fall_ps  = clkl_delay_fall_s*1e12
let comparator_clock_cap_ff = clock_charge/1.8*1e15
let driver_power_uw         = driver_current*1.8*1e6
let pd_clkc_max_mv          = pd_clkc_max*1e3
let pd_clkl_max_mv          = pd_clkl_max*1e3
let first_edge_after_pd_ns  = restart_s*1e9
echo "clkc_rise_ps = $&clkc_rise_ps"
echo "clkc_fall_ps = $&clkc_fall_ps"
echo "delay_clk_clkc_ps = $&delay_clk_clkc_ps"
echo "delay_clk_clkc_fall_ps = $&delay_clk_clkc_fall_ps"
echo "delay_clk_clkl_ps = $&delay_clk_clkl_ps"
echo "delay_clk_clkl_fall_ps = $&delay_clk_clkl_fall_ps"
echo "comparator_clock_cap_ff = $&comparator_clock_cap_ff"
echo "driver_power_uw = $&driver_power_uw"
echo "pd_clkc_max_mv = $&pd_clkc_max_mv"
echo "pd_clkl_max_mv = $&pd_clkl_max_mv"
echo "first_edge_after_pd_ns = $&first_edge_after_pd_ns"
.endc

.end
