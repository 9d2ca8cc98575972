drive_couple arc session ${cell} ${arc} slews ${slews_ns} ns
* One session runs every slew of the arc state, so the circuit is read and expanded
* once. The input sources are altered between transients, and each transient
* writes its own raw file. Each output load has two instances, one for each input
* edge, and each starts from the DC state. Every instance has its own supply and
* input source so that its energy and input charge can be integrated apart.
* After the first slew, each stop comes from the settle time of the slew before.
.include ${header}
.include ${netlist}
vhigh side_high 0 ${vdd}
vlow side_low 0 0
${instances}
.option reltol=1e-5 trtol=1 klu
.control
${transients}
.endc
.end
