drive_couple coupling charge ${point} at ${corner}
* A source holds the victim line at the common mode while the aggressor line
* ramps over the integrator's supply. The victim source's charge over the edge
* is the coupling times the swing.
.include ${header}
${pairs}
vvictim victim 0 ${common_mode}
vaggressor aggressor 0 pwl(0 0 ${start} 0 ${end} ${supply})
xpair victim victim_far aggressor aggressor_far ${pair}
.option reltol=1e-6 abstol=1e-15 chgtol=1e-18 klu
.tran ${step} ${stop} 0 ${step}
.save i(vvictim)
.end
