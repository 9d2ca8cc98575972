read_liberty $liberty
read_verilog $netlist
link_design $top
foreach spef $spef_files {
    read_spef $spef
}

# report_net prints in these units, whatever the library's
set_cmd_units -capacitance fF
foreach net $nets {
    report_net -digits 8 $net
}
