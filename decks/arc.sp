drive_couple arc ${cell} ${arc} slew ${slew_ns} ns
* Each output load has two instances, one for each input edge, and each starts
* from the DC state. Every instance has its own supply and input source so that
* its energy and input charge can be integrated apart.
.include ${header}
.include ${netlist}
vhigh side_high 0 ${vdd}
vlow side_low 0 0
${instances}
.option reltol=1e-5 trtol=1 klu
.tran ${step} ${stop}
.save ${saves}
.end
