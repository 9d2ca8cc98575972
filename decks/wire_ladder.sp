drive_couple wire ladder ${corner} at ${sections} and ${doubled} sections
* inv_2 drives the victim line into an inv_2 while an inv_2 holds the aggressor
* line low. Each structure runs at both ladder sizes and for both input edges,
* each copy from its own DC state, so that all share one time step.
.include ${header}
.include ${netlist}
${subckts}
vdd supply 0 ${vdd}
${instances}
.option reltol=1e-5 trtol=1 klu
.tran ${step} ${stop}
.save ${saves}
.end
