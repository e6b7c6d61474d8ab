input_switch bench: series switch resistance and delay over the input range
* ==============================================================================
* input_switch.sp  series switch resistance and delay over the range
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.include build/netlist/input_switch.spice

* ------------------------------------------------------------------------------
* Switch in normal mode, each output on one preamp gate and its wire
* ------------------------------------------------------------------------------

* the gate as a 41 fF MIM capacitor: a transistor load would add its own
* level-dependent capacitance to what is measured here
.subckt loaded_switch inp inn outp outn vdda
RMODE   mode_source  cal   100
RTAPP   tap_source   calp  4k
RTAPN   tap_source   caln  4k
VMODE   mode_source  0     0
VTAP    tap_source   0     1.0
XSWITCH inp inn calp caln cal outp outn vdda 0 input_switch
XGATEP  outp  0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 mult=1 m=1
XGATEN  outn  0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 mult=1 m=1
CWIREP  outp  0  20f
CWIREN  outn  0  20f
.ends

VSUPPLY  vdda_source  0     {vdd}
RSUPPLY  vdda_source  vdda  1

* ------------------------------------------------------------------------------
* Delay at 0.75, 1.0 and 1.25 V, differential, 50 ohm sources
* ------------------------------------------------------------------------------

VLOWP         low_p_source  0  0.75 ac 1
VLOWN         low_n_source  0  1.25 ac 1 180
RLOWP         low_p_source  low_inp  50
RLOWN         low_n_source  low_inn  50
XLOW          low_inp low_inn low_outp low_outn vdda loaded_switch

VMIDP         mid_p_source  0  1.00 ac 1
VMIDN         mid_n_source  0  1.00 ac 1 180
RMIDP         mid_p_source  mid_inp  50
RMIDN         mid_n_source  mid_inn  50
XMID          mid_inp mid_inn mid_outp mid_outn vdda loaded_switch

VHIGHP        high_p_source  0  1.25 ac 1
VHIGHN        high_n_source  0  0.75 ac 1 180
RHIGHP        high_p_source  high_inp  50
RHIGHN        high_n_source  high_inn  50
XHIGH         high_inp high_inn high_outp high_outn vdda loaded_switch

* ------------------------------------------------------------------------------
* Resistance, input held and a test current into the output
* ------------------------------------------------------------------------------

VTESTLOW     test_low_inp  0  0.75
ITESTLOW     0  test_low_outp  dc 0 ac 1u
XTESTLOW     test_low_inp test_low_inp test_low_outp test_low_outn vdda loaded_switch

VTESTMID     test_mid_inp  0  1.00
ITESTMID     0  test_mid_outp  dc 0 ac 1u
XTESTMID     test_mid_inp test_mid_inp test_mid_outp test_mid_outn vdda loaded_switch

VTESTHIGH    test_high_inp  0  1.25
ITESTHIGH    0  test_high_outp  dc 0 ac 1u
XTESTHIGH    test_high_inp test_high_inp test_high_outp test_high_outn vdda loaded_switch

* ------------------------------------------------------------------------------
* Ten switches on one 50 ohm source, as the preamps and dummies share the input
* ------------------------------------------------------------------------------

VSHAREDLOWP  shared_low_p_source  0  0.75 ac 1
VSHAREDLOWN  shared_low_n_source  0  1.25 ac 1 180
RSHAREDLOWP  shared_low_p_source  shared_low_inp  50
RSHAREDLOWN  shared_low_n_source  shared_low_inn  50
XSHAREDLOW0  shared_low_inp shared_low_inn shared_low_outp0 shared_low_outn0 vdda loaded_switch
XSHAREDLOW1  shared_low_inp shared_low_inn shared_low_outp1 shared_low_outn1 vdda loaded_switch
XSHAREDLOW2  shared_low_inp shared_low_inn shared_low_outp2 shared_low_outn2 vdda loaded_switch
XSHAREDLOW3  shared_low_inp shared_low_inn shared_low_outp3 shared_low_outn3 vdda loaded_switch
XSHAREDLOW4  shared_low_inp shared_low_inn shared_low_outp4 shared_low_outn4 vdda loaded_switch
XSHAREDLOW5  shared_low_inp shared_low_inn shared_low_outp5 shared_low_outn5 vdda loaded_switch
XSHAREDLOW6  shared_low_inp shared_low_inn shared_low_outp6 shared_low_outn6 vdda loaded_switch
XSHAREDLOW7  shared_low_inp shared_low_inn shared_low_outp7 shared_low_outn7 vdda loaded_switch
XSHAREDLOW8  shared_low_inp shared_low_inn shared_low_outp8 shared_low_outn8 vdda loaded_switch
XSHAREDLOW9  shared_low_inp shared_low_inn shared_low_outp9 shared_low_outn9 vdda loaded_switch

VSHAREDMIDP  shared_mid_p_source  0  1.00 ac 1
VSHAREDMIDN  shared_mid_n_source  0  1.00 ac 1 180
RSHAREDMIDP  shared_mid_p_source  shared_mid_inp  50
RSHAREDMIDN  shared_mid_n_source  shared_mid_inn  50
XSHAREDMID0  shared_mid_inp shared_mid_inn shared_mid_outp0 shared_mid_outn0 vdda loaded_switch
XSHAREDMID1  shared_mid_inp shared_mid_inn shared_mid_outp1 shared_mid_outn1 vdda loaded_switch
XSHAREDMID2  shared_mid_inp shared_mid_inn shared_mid_outp2 shared_mid_outn2 vdda loaded_switch
XSHAREDMID3  shared_mid_inp shared_mid_inn shared_mid_outp3 shared_mid_outn3 vdda loaded_switch
XSHAREDMID4  shared_mid_inp shared_mid_inn shared_mid_outp4 shared_mid_outn4 vdda loaded_switch
XSHAREDMID5  shared_mid_inp shared_mid_inn shared_mid_outp5 shared_mid_outn5 vdda loaded_switch
XSHAREDMID6  shared_mid_inp shared_mid_inn shared_mid_outp6 shared_mid_outn6 vdda loaded_switch
XSHAREDMID7  shared_mid_inp shared_mid_inn shared_mid_outp7 shared_mid_outn7 vdda loaded_switch
XSHAREDMID8  shared_mid_inp shared_mid_inn shared_mid_outp8 shared_mid_outn8 vdda loaded_switch
XSHAREDMID9  shared_mid_inp shared_mid_inn shared_mid_outp9 shared_mid_outn9 vdda loaded_switch

VSHAREDHIGHP shared_high_p_source  0  1.25 ac 1
VSHAREDHIGHN shared_high_n_source  0  0.75 ac 1 180
RSHAREDHIGHP shared_high_p_source  shared_high_inp  50
RSHAREDHIGHN shared_high_n_source  shared_high_inn  50
XSHAREDHIGH0 shared_high_inp shared_high_inn shared_high_outp0 shared_high_outn0 vdda loaded_switch
XSHAREDHIGH1 shared_high_inp shared_high_inn shared_high_outp1 shared_high_outn1 vdda loaded_switch
XSHAREDHIGH2 shared_high_inp shared_high_inn shared_high_outp2 shared_high_outn2 vdda loaded_switch
XSHAREDHIGH3 shared_high_inp shared_high_inn shared_high_outp3 shared_high_outn3 vdda loaded_switch
XSHAREDHIGH4 shared_high_inp shared_high_inn shared_high_outp4 shared_high_outn4 vdda loaded_switch
XSHAREDHIGH5 shared_high_inp shared_high_inn shared_high_outp5 shared_high_outn5 vdda loaded_switch
XSHAREDHIGH6 shared_high_inp shared_high_inn shared_high_outp6 shared_high_outn6 vdda loaded_switch
XSHAREDHIGH7 shared_high_inp shared_high_inn shared_high_outp7 shared_high_outn7 vdda loaded_switch
XSHAREDHIGH8 shared_high_inp shared_high_inn shared_high_outp8 shared_high_outn8 vdda loaded_switch
XSHAREDHIGH9 shared_high_inp shared_high_inn shared_high_outp9 shared_high_outn9 vdda loaded_switch

.control
set num_threads=1
save low_inp mid_inp high_inp i(vlowp) i(vmidp) i(vhighp) low_outp mid_outp high_outp
+ test_low_outp test_mid_outp test_high_outp shared_low_outp0 shared_mid_outp0 shared_high_outp0
ac lin 3 1k 100meg

let resistance_low = mag(v(test_low_outp))[0]/1u
let delay_low = -ph(v(low_outp))[2]/(2*pi*100e6)*1e12
let input_cap_low = imag(-i(vlowp)/v(low_inp))[2]/(2*pi*100e6)*1e15
let shared_delay_low = -ph(v(shared_low_outp0))[2]/(2*pi*100e6)*1e12
echo "resistance_low_ohm = $&resistance_low"
echo "delay_low_ps = $&delay_low"
echo "input_cap_low_ff = $&input_cap_low"
echo "shared_delay_low_ps = $&shared_delay_low"

let resistance_mid = mag(v(test_mid_outp))[0]/1u
let delay_mid = -ph(v(mid_outp))[2]/(2*pi*100e6)*1e12
let input_cap_mid = imag(-i(vmidp)/v(mid_inp))[2]/(2*pi*100e6)*1e15
let shared_delay_mid = -ph(v(shared_mid_outp0))[2]/(2*pi*100e6)*1e12
echo "resistance_mid_ohm = $&resistance_mid"
echo "delay_mid_ps = $&delay_mid"
echo "input_cap_mid_ff = $&input_cap_mid"
echo "shared_delay_mid_ps = $&shared_delay_mid"

let resistance_high = mag(v(test_high_outp))[0]/1u
let delay_high = -ph(v(high_outp))[2]/(2*pi*100e6)*1e12
let input_cap_high = imag(-i(vhighp)/v(high_inp))[2]/(2*pi*100e6)*1e15
let shared_delay_high = -ph(v(shared_high_outp0))[2]/(2*pi*100e6)*1e12
echo "resistance_high_ohm = $&resistance_high"
echo "delay_high_ps = $&delay_high"
echo "input_cap_high_ff = $&input_cap_high"
echo "shared_delay_high_ps = $&shared_delay_high"

let resistance_max = resistance_low
let resistance_min = resistance_low
if resistance_mid > resistance_max
  let resistance_max = resistance_mid
end
if resistance_mid < resistance_min
  let resistance_min = resistance_mid
end
if resistance_high > resistance_max
  let resistance_max = resistance_high
end
if resistance_high < resistance_min
  let resistance_min = resistance_high
end
let delay_max = delay_low
let delay_min = delay_low
if delay_mid > delay_max
  let delay_max = delay_mid
end
if delay_mid < delay_min
  let delay_min = delay_mid
end
if delay_high > delay_max
  let delay_max = delay_high
end
if delay_high < delay_min
  let delay_min = delay_high
end
let shared_max = shared_delay_low
let shared_min = shared_delay_low
if shared_delay_mid > shared_max
  let shared_max = shared_delay_mid
end
if shared_delay_mid < shared_min
  let shared_min = shared_delay_mid
end
if shared_delay_high > shared_max
  let shared_max = shared_delay_high
end
if shared_delay_high < shared_min
  let shared_min = shared_delay_high
end
let delay_change        = delay_max-delay_min
let shared_delay_change = shared_max-shared_min
echo "resistance_max_ohm = $&resistance_max"
echo "delay_change_ps = $&delay_change"
echo "shared_delay_change_ps = $&shared_delay_change"
.endc

.end
