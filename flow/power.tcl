# ==============================================================================
# power.tcl  flash_logic power at 200 MHz from the typical Liberty
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

set netlist     build/logic/flash_logic.v
if {[info exists ::env(NETLIST)]} { set netlist $::env(NETLIST) }

read_liberty $liberty_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $netlist
link_design  flash_logic

# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------

# Toggle rate of every input, in transitions a clock cycle.
if {[info exists ::env(LOGIC_TOGGLE_RATE)]} {
    set toggle_rate $::env(LOGIC_TOGGLE_RATE)
} else {
    set toggle_rate 0.1
}

create_clock -name clk -period 5.0 [get_ports clk]
set_power_activity -input -activity $toggle_rate

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

set power [sta::design_power [sta::cmd_scene]]

puts [format "logic_toggle_rate = %.3f" $toggle_rate]
puts [format "logic_power_mw = %.4f" [expr {[lindex $power 3] * 1e3}]]
