drive_couple leakage ${cell}
* One instance per input state, each on its own supply.
.include ${header}
.include ${netlist}
${instances}
.op
.save ${saves}
.end
