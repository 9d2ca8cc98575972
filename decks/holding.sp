drive_couple holding driver ${cell} held ${held} at ${corner}
* The driver of the coupled net with its input held, and a small current drawn
* from its output away from the held level. The output's change over the
* current is the driver's holding resistance.
.include ${header}
.include ${netlist}
vsupply supply 0 ${vdd}
vhold hold 0 ${hold}
${instance}
itest out 0 0
.dc itest 0 ${current} ${current}
.save v(out)
.end
