* ==============================================================================
* fixture.spice  bench sources around the converter macro
* ==============================================================================
* The bench defines vdd, vcm and the nodes vdda, diff, rst_s, pd_s and
* start_s.  Every source reaches the macro through its own impedance.

.include ../../spice/flash_top.spice
.include ../../spice/adc_core.spice
.include ../../spice/slice.spice
.include ../../spice/slice_end.spice
.include ../../spice/dummy_bottom.spice
.include ../../spice/dummy_top.spice
.include ../../spice/logic_cosim.spice
.include ../../build/netlist/ladder.spice
.include ../../build/netlist/tap_select.spice
.include ../../build/netlist/input_switch.spice
.include ../../build/netlist/boost.spice
.include ../../build/netlist/preamp.spice
.include ../../build/netlist/interp_string.spice
.include ../../build/netlist/half_string.spice
.include ../../build/netlist/comparator.spice
.include ../../build/netlist/gain_loop.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/clock_driver.spice

* ------------------------------------------------------------------------------
* References and bias
* ------------------------------------------------------------------------------

vssa     vssa    0       0
vrefh    refh    0       1.25
rrefh    refh    vrefh   10
vrefl    refl    0       0.75
rrefl    refl    vrefl   10

* 20 uA source of 1 Mohm that saturates near 1.8 V
ibias    0       nbias   20u
rbias    nbias   0       1meg
dclamp   nbias   clamp   dbench
vclamp   clamp   0       1.2
vibias   nbias   ibias   0
.model dbench d(is=1e-15 n=1)

* ------------------------------------------------------------------------------
* Input, clock and controls
* ------------------------------------------------------------------------------

einp     inp_s   0       vol='vcm + v(diff)/2'
einn     inn_s   0       vol='vcm - v(diff)/2'
rinp     inp_s   vinp    50
rinn     inn_s   vinn    50
vclock   clk_s   0       pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock   clk_s   clk     50
rreset   rst_s   rst_n   50
rpd      pd_s    pd      50
rstart   start_s cal_start 50

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xflash vdda vssa vinp vinn vrefh vrefl ibias clk pd rst_n cal_start
+ code4 code3 code2 code1 code0 cal_done
+ trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18
+ trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 flash_top

* ------------------------------------------------------------------------------
* Stored trim codes
* ------------------------------------------------------------------------------

.meas tran trim_bit0  find v(trim0)  at={t_trims}
.meas tran trim_bit1  find v(trim1)  at={t_trims}
.meas tran trim_bit2  find v(trim2)  at={t_trims}
.meas tran trim_bit3  find v(trim3)  at={t_trims}
.meas tran trim_bit4  find v(trim4)  at={t_trims}
.meas tran trim_bit5  find v(trim5)  at={t_trims}
.meas tran trim_bit6  find v(trim6)  at={t_trims}
.meas tran trim_bit7  find v(trim7)  at={t_trims}
.meas tran trim_bit8  find v(trim8)  at={t_trims}
.meas tran trim_bit9  find v(trim9)  at={t_trims}
.meas tran trim_bit10 find v(trim10) at={t_trims}
.meas tran trim_bit11 find v(trim11) at={t_trims}
.meas tran trim_bit12 find v(trim12) at={t_trims}
.meas tran trim_bit13 find v(trim13) at={t_trims}
.meas tran trim_bit14 find v(trim14) at={t_trims}
.meas tran trim_bit15 find v(trim15) at={t_trims}
.meas tran trim_bit16 find v(trim16) at={t_trims}
.meas tran trim_bit17 find v(trim17) at={t_trims}
.meas tran trim_bit18 find v(trim18) at={t_trims}
.meas tran trim_bit19 find v(trim19) at={t_trims}
.meas tran trim_bit20 find v(trim20) at={t_trims}
.meas tran trim_bit21 find v(trim21) at={t_trims}
.meas tran trim_bit22 find v(trim22) at={t_trims}
.meas tran trim_bit23 find v(trim23) at={t_trims}
.meas tran trim_bit24 find v(trim24) at={t_trims}
.meas tran trim_bit25 find v(trim25) at={t_trims}
.meas tran trim_bit26 find v(trim26) at={t_trims}
.meas tran trim_bit27 find v(trim27) at={t_trims}
.meas tran trim_bit28 find v(trim28) at={t_trims}
.meas tran trim_bit29 find v(trim29) at={t_trims}
.meas tran trim_bit30 find v(trim30) at={t_trims}
.meas tran trim_bit31 find v(trim31) at={t_trims}
.meas tran cal_done_v find v(cal_done) at={t_trims}
