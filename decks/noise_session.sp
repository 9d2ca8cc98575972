drive_couple noise session ${cell} ${pin} held ${held} width ${width_ns} ns load ${load_ff} fF
* One session runs every input height of one glitch width, output load and held
* level, so the circuit is read and expanded once. The input glitch is a triangle
* from the held level with equal rise and fall, and the source is altered between
* transients. Each transient writes its own raw file.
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
${transients}
.endc
.end
