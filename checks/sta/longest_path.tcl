# ----------------------------------------------------------------------------
# longest_path.tcl : longest path of a mapped netlist in OpenSTA
# ----------------------------------------------------------------------------

# design
read_liberty $library
read_verilog $netlist
link_design $top

# boundary conditions
# The library carries no default input transition of its own, so every input is driven at the
# reference transition at which Lucap writes pin capacitance.
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

# report
report_checks -path_delay max -format full -digits 4 -unconstrained -fields {slew cap}

# parsed line
foreach path_end [find_timing_paths -path_delay max -unconstrained -group_path_count 1] {
    set last [lindex [get_property $path_end points] end]
    puts [format "longest path: start %s end %s arrival %s" \
              [get_full_name [get_property $path_end startpoint]] \
              [get_full_name [get_property $path_end endpoint]] \
              [get_property $last arrival]]
}
