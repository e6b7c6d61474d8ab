# ==============================================================================
# constraint.sdc  flash_logic timing for the OpenROAD flow
# ==============================================================================

current_design flash_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# CLKL comes from one inverter of the clock driver, P 2 um and N 1 um.
create_clock      -name clk -period 5.0 [get_ports clk]
set_driving_cell  -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Comparator inputs
# ------------------------------------------------------------------------------

# THERM comes from each comparator's NAND latch (P 2 um, N 2 um stacked) and
# is read at the next edge. Its earliest change is 0.55 ns after CLKL at tt
# (clock driver skew and comparator at 100 mV), and the fast corner takes
# 0.25 ns, below the 0.40 ns that the comparator's ff_hot to tt delay ratio
# gives. The latest is the comparator's 0.94 ns decision at 1 mV at ss_cold,
# plus the clock driver's 175 ps skew at tt scaled by the same ss_cold to tt
# ratio (0.27 ns) and a margin.
set_driving_cell  -lib_cell sky130_fd_sc_hd__nand2_2 -pin Y [get_ports {therm[*]}]
set_input_delay   -clock clk -max 1.50 [get_ports {therm[*]}]
set_input_delay   -clock clk -min 0.25 [get_ports {therm[*]}]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n and cal_start pass synchronisers and pd reaches core_pd through one
# gate, none of them related to clk. Each keeps a bound of one period on its
# setup and recovery paths and has no hold check.
set_driving_cell  -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n cal_start pd}]
set_max_delay     5.0 -ignore_clock_latency -from [get_ports {rst_n cal_start pd}]
set_false_path    -hold -from [get_ports {rst_n cal_start pd}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Every output settles within 4.0 ns of the edge at the slow corner, which
# leaves a trim tap 6.0 ns to settle before the comparator decides at the
# second edge after. The clock tree and one flip-flop alone take 2.5 ns there.
set_output_delay  -clock clk -max 1.00 [all_outputs]
set_output_delay  -clock clk -min 0.00 [all_outputs]

# Loads in pF. A select line drives two transmission gate nfets and an
# inverter (6 fF), the core's 4 fF wire and about 20 fF of route from the
# logic to its slice. cal_mode drives the ten input switches' inverters
# (170 fF) and the core's wire on CAL (174 fF), core_pd the power-down gates
# of every block (114 fF) and the core's wire on PD (150 fF). Code, trim and
# cal_done leave the macro and get the load of a select line.
set_load          0.030 [get_ports {select[*]}]
set_load          0.030 [get_ports {code[*] trim[*] cal_done}]
set_load          0.350 [get_ports cal_mode]
set_load          0.300 [get_ports core_pd]
