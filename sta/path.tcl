read_liberty $liberty
read_verilog $netlist
link_design $top
foreach spef $spef_files {
    read_spef $spef
}

# the reports print in these units, whatever the library's
set_cmd_units -time ps -capacitance fF

set_input_transition $input_transition_ps [all_inputs]
set_load $output_load_ff [all_outputs]

# Delays are found before the SDF is read, because OpenSTA adds an INCREMENT to
# the arc delay it holds at that moment, which is zero until delay calculation
# has run, so the SDF would replace the wire delay instead of adding to it.
sta::find_delays
foreach sdf $sdf_files {
    read_sdf $sdf
}

sta::report_line "### paths"
foreach path_delay {max min} {
    foreach edge {rise fall} {
        report_checks -unconstrained -path_delay $path_delay -${edge}_from [get_ports $source] \
            -to [get_ports $sink] -fields {slew cap input_pins} -digits 4
    }
}
