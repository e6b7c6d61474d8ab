comparator offset over fixed-seed mismatch samples at tt
* ==============================================================================
* comparator_offset_tt.sp  comparator offset by slow ramp, mismatch seeds
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/netlist/comparator.spice
.include build/netlist/clock_driver.spice
.option num_threads=1
.temp 27

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

VSUPPLY  vdda_source   0     1.8
RSUPPLY  vdda_source   vdda  1
VCLOCK   clock_source  0     pulse(0 1.8 1n 100p 100p 2.4n 5n)
RCLOCK   clock_source  clk   50
VPD      pd_source     0     0
RPD      pd_source     pd    50

* the other 30 comparators as their clock input capacitance, 10.4 fF each
XDRIVER  clk pd clkc clkl vdda 0 clock_driver
CLOAD    clkc  0  312f
CWIRE    clkc  0  100f

* ------------------------------------------------------------------------------
* Comparator, -24 mV to +24 mV around 1.1 V over 96 cycles
* ------------------------------------------------------------------------------

VRAMPP   ramp_p_source  0  pwl(0 1.088 2n 1.088 482n 1.112)
VRAMPN   ramp_n_source  0  pwl(0 1.112 2n 1.112 482n 1.088)
RRAMPP   ramp_p_source  inp  20k
RRAMPN   ramp_n_source  inn  20k
XCOMPARE inp inn clkc out outb vdda 0 comparator
COUT     out   0  5f
COUTB    outb  0  5f

.control
set num_threads=1
save out
let offsets = vector(8)
let k = 0
foreach seed 1 2 3 4 5 6 7 8
  setseed $seed
  mc_source
  tran 10p 485n
  meas tran flip when v(out)=0.9 rise=1 td=3n
  let offset_mv = (-24e-3+48e-3*(flip-0.6n-2n)/480n)*1e3
  echo "offset_mv_seed$seed = $&offset_mv"
  let offsets[k] = offset_mv
  let k = k+1
end
let offset_mean_mv  = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets-offset_mean_mv)^2)*8/7)
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
.endc

.end
