read_liberty $liberty
read_verilog $netlist
link_design $top
foreach spef $spef_files {
    read_spef $spef
}

# the reports print in these units, whatever the library's
set_cmd_units -capacitance fF -time ps

# Every input port ramps with the ladder check's input slew, so that each
# driver's output ramp, and with it the wire delay, is defined.
set_input_transition $input_transition_ps [all_inputs]

sta::report_line "### annotation"
report_parasitic_annotation -report_unannotated

sta::report_line "### nets"
foreach net $nets {
    report_net -digits 8 $net
}

sta::report_line "### wire delays"
foreach {driver load} $victim_pins {
    report_edges -from [get_pins $driver] -to [get_pins $load] -digits 6
}

# find_elmore returns 0 until the delays are calculated and where a net has no
# parasitics, and it returns seconds whatever the command units.
sta::find_delays
sta::report_line "### elmore"
foreach {driver load} $victim_pins {
    foreach edge {rise fall} {
        set constant [sta::find_elmore [get_pins $driver] [get_pins $load] $edge max]
        sta::report_line "$driver -> $load $edge $constant"
    }
}
