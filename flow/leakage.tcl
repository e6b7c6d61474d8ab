# ==============================================================================
# leakage.tcl  flash_logic leakage current from the fast Liberty
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

# LIBERTY, LIBERTY_VOLTS and NETLIST choose another corner or netlist.
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty     $liberty_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
set netlist     build/logic/flash_logic.v
set liberty_volts 1.95
if {[info exists ::env(LIBERTY)]}       { set liberty $::env(LIBERTY) }
if {[info exists ::env(LIBERTY_VOLTS)]} { set liberty_volts $::env(LIBERTY_VOLTS) }
if {[info exists ::env(NETLIST)]}       { set netlist $::env(NETLIST) }

read_liberty $liberty
read_verilog $netlist
link_design  flash_logic

# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

# The Liberty gives leakage as power at its own voltage (1.95 V for the fast
# one), so the current is taken at that voltage and not at the corner's.
set power         [sta::design_power [sta::cmd_scene]]
set leakage_watts [lindex $power 2]

puts [format "logic_leakage_ua = %.6g" [expr {$leakage_watts / $liberty_volts * 1e6}]]
