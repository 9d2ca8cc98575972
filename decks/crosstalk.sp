drive_couple crosstalk ${path} ${run} at ${corner}
* The victim path from the coupled net's driver to its last load, the coupled
* net beside the aggressor line, and the aggressor's own driver and receiver.
* Every run starts from the DC state.
.include ${header}
${includes}
${subckts}
vsupply supply 0 ${vdd}
${instances}
.option reltol=1e-4 klu
.tran ${step} ${stop}
.save ${saves}
.end
