drive_couple arc ${cell} ${arc} slew ${slew_ns} ns
* One input pulse drives one instance per output load. Each instance has its
* own supply and input source so that its energy and input charge can be
* integrated apart.
.include ${header}
.include ${netlist}
vhigh side_high 0 ${vdd}
vlow side_low 0 0
${instances}
.option reltol=1e-5 trtol=1
.tran ${step} ${stop}
.save ${saves}
.end
