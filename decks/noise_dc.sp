drive_couple noise DC sweep ${cell} ${pin}
* The receiver's input swept from ground to the supply, for the input level at
* which the output passes half the supply.
.include ${header}
.include ${netlist}
vhigh side_high 0 ${vdd}
vlow side_low 0 0
vdd supply 0 ${vdd}
vin in 0 0
x1 ${nodes} ${cell}
cload out 0 ${load_ff}f
.option reltol=1e-5
.dc vin 0 ${vdd} ${step}
.save v(in) v(out)
.end
