# ==============================================================================
# corner_sta.tcl  routed flash_logic timed with one Liberty
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

set liberty     $::env(LIBERTY)
set results     $::env(RESULTS)
set constraints $::env(CONSTRAINTS)

read_liberty $liberty
read_verilog $results/6_final.v
link_design  flash_logic
read_sdc     $constraints
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Drivers left without parasitics count only where they drive a load. The
# flow leaves unused outputs, such as a tie cell's spare side, unconnected.
proc unannotated_nets {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set annotation [sta::redirect_string_end]
    puts -nonewline $annotation

    set count 0
    foreach line [split $annotation "\n"] {
        set name [string trim $line]
        if {$name eq "" || [string match "Found *" $name]} { continue }
        set pin [sta::find_pin $name]
        if {$pin eq "NULL"} { incr count; continue }
        set net [$pin net]
        if {$net eq "NULL"} { continue }
        set loads [expr {[llength [get_pins -of_objects $net]] - 1
                         + [llength [get_ports -quiet -of_objects $net]]}]
        if {$loads > 0} { incr count }
    }
    return $count
}

puts "liberty [file tail $liberty]"
puts "unannotated nets [unannotated_nets]"
check_setup -verbose

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ------------------------------------------------------------------------------
# Clock to output
# ------------------------------------------------------------------------------

# Each search frees the path ends of the one before, so every path is
# printed before the next search.
proc output_arrival {label delay_kind} {
    set ends [find_timing_paths -path_delay $delay_kind -sort_by_slack \
                  -from [all_registers -clock_pins] -to [all_outputs]]
    set end  [lindex $ends 0]
    puts [format "%s output %s %.4f ns" $label [get_full_name [$end pin]] \
              [expr {[$end data_arrival_time] * 1e9}]]
}

output_arrival latest   max
output_arrival earliest min

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
