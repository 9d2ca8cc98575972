drive_couple noise search ${cell} ${pin} held ${held}
* The playback points of one held level. A propagated-height point first runs its
* glitch at the point's height. Every point then bisects the input height, by a
* fixed count of steps, for the output peak of its target, and writes the runs at
* both ends of the last bracket, from which the bench reads the bracket.
.include ${header}
.include ${netlist}
vhigh side_high 0 ${vdd}
vlow side_low 0 0
vdd supply 0 ${vdd}
vin in 0 pwl(${wave})
x1 ${nodes} ${cell}
cload out 0 ${load_ff}f
.option reltol=1e-5 trtol=1 klu
.save v(in) v(out)
.control
${points}
.endc
.end
