read_liberty $liberty
read_verilog $netlist
link_design $top
if {$spef ne ""} {
    read_spef $spef
}

# the reports print in these units, whatever the library's
set_cmd_units -capacitance fF -time ps

sta::report_line "### annotation"
report_parasitic_annotation -report_unannotated

sta::report_line "### nets"
foreach net $nets {
    report_net -digits 8 $net
}
