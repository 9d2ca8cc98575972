drive_couple matrix charge of structure ${structure} on ${layout}
* The joined lines ramp from 0 V over the swing and the other lines are held
* at 0 V. The ramp source's charge over the swing is the structure's
* capacitance. Magic's capacitor netlist of the three lines is used as it is.
.subckt three_lines line1 line2 line3 VSUBS
${capacitors}
.ends three_lines
vdrive drive 0 pwl(0 0 ${start} 0 ${end} ${swing})
xlines ${nodes} 0 three_lines
.option reltol=1e-6 abstol=1e-15 chgtol=1e-18
.tran ${step} ${stop} 0 ${step}
.save v(drive) i(vdrive)
.end
