drive_couple noise ${cell} ${pin} held ${held} width ${width_ns} ns load ${load_ff} fF height ${height_v} V
* One input height alone, as a session's part runs it again.
.include ${header}
.include ${netlist}
vhigh side_high 0 ${vdd}
vlow side_low 0 0
vdd supply 0 ${vdd}
vin in 0 pwl(${wave})
x1 ${nodes} ${cell}
cload out 0 ${load_ff}f
.option reltol=1e-5 trtol=1 klu
.tran ${step} ${stop}
.save v(in) v(out)
.end
