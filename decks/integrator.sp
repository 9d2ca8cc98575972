drive_couple integrator ${point} ${mode} pass at ${corner}
* A fully differential switched-capacitor integrator counts the cycles until its
* output passes plus or minus the reference. The victim line and the offset
* capacitor switch onto the positive summing node, the dummy line pair and its
* matching capacitor onto the negative one. Cycle 0 resets the feedback
* capacitors, and the comparator samples at the end of every integrate phase.
* A mismatch case widens one switch and leaves out both offset capacitors.
.include ${header}
${pairs}
vsup sup 0 ${supply}
vcm cm 0 ${common_mode}

* TWO-PHASE CLOCK
* phi2 starts on, so that the lines have a DC path, and overlaps phi1 only in
* cycle 0, while the reset holds the summing nodes.
vphi1 phi1 0 pulse(0 ${supply} ${phi1_on} ${edge} ${edge} ${phase_width} ${period})
vphi1b phi1b 0 pulse(${supply} 0 ${phi1_on} ${edge} ${edge} ${phase_width} ${period})
vphi2 phi2 0 pulse(${supply} 0 ${phi2_off} ${edge} ${edge} ${phi2_low} ${period})
vphi2b phi2b 0 pulse(0 ${supply} ${phi2_off} ${edge} ${edge} ${phi2_low} ${period})
vreset reset 0 pwl(0 1 ${reset_off} 1 ${reset_done} 0)
vsample sample 0 pulse(0 1 ${sample_at} ${edge} ${edge} ${edge} ${period})

* LINES AND OFFSET
${aggressor}
voffset offset_drive 0 pulse(${supply} 0 ${drive_at} ${drive_edge} ${drive_edge} ${drive_width} ${period})
xvictim victim_line victim_far aggressor aggressor_far ${pair}
${offset}
${dummy}
xs1 victim_line sum_p phi1 phi1b sup switch ${s1_widths}
xs2 victim_line cm phi2 phi2b sup switch ${s2_widths}
xs3 dummy_line sum_n phi1 phi1b sup switch ${s3_widths}
xs4 dummy_line cm phi2 phi2b sup switch ${s4_widths}
.subckt switch a b on off sup nfet_w=1 pfet_w=2
xn a on b 0 sky130_fd_pr__nfet_g5v0d10v5 w={nfet_w} l=${switch_l}
xp a off b sup sky130_fd_pr__pfet_g5v0d10v5 w={pfet_w} l=${switch_l}
.ends switch

* OP-AMP
* One pole, outputs clamped to the rails and their common mode held exactly.
* Equal currents into both summing nodes hold the input common mode as well,
* which leaves the differential output untouched.
gcm_p sum_p 0 value={${input_cm_s}*((v(sum_p)+v(sum_n))/2-${common_mode})}
gcm_n sum_n 0 value={${input_cm_s}*((v(sum_p)+v(sum_n))/2-${common_mode})}
gopamp 0 pole value={${gain}/1k*(v(sum_p)-v(sum_n)+${input_offset})}
rpole pole 0 1k
cpole pole 0 ${pole_c}
bout_p out_p 0 v={${common_mode}+0.5*max(-${supply}, min(${supply}, v(pole)))}
bout_n out_n 0 v={${common_mode}-0.5*max(-${supply}, min(${supply}, v(pole)))}
cfeedback_p sum_p out_n ${feedback_ff}f
cfeedback_n sum_n out_p ${feedback_ff}f
sreset_p sum_p out_n reset 0 reset_switch
sreset_n sum_n out_p reset 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* COMPARATOR, TRIP LATCHES AND COUNTER
bhigh high 0 v={(v(out_p)-v(out_n)) > ${reference} ? 1 : 0}
blow low 0 v={(v(out_p)-v(out_n)) < -${reference} ? 1 : 0}
aadc [high low sample] [d_high d_low d_sample] adc
.model adc adc_bridge(in_low=0.4 in_high=0.6)
aone one pullup
azero zero pulldown
.model pullup d_pullup(load=0)
.model pulldown d_pulldown(load=0)
agate [d_sample counting] clock and
astop [trip_high trip_low full] counting nor
ahigh d_high zero clock zero zero trip_high trip_high_n jk
alow d_low zero clock zero zero trip_low trip_low_n jk
${counter}
adone counting done inverter
.model and d_and(rise_delay=1p fall_delay=1p)
.model nor d_nor(rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1n fall_delay=1n)
.model jk d_jkff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model tff d_tff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
adac [${digital}] [${analog}] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* With the input common-mode loop, a deck with one switch widened found its
* operating point only by source stepping, so the op-amp's nodes start from
* where the reset holds them.
.nodeset v(sum_p)=${common_mode} v(sum_n)=${common_mode} v(out_p)=${common_mode} v(out_n)=${common_mode} v(pole)=0

.option reltol=${reltol} klu
.control
save ${saves}
stop when v(a_done) > 0.5
tran ${max_step} ${stop_time} 0 ${max_step}
write ${raw} ${saves}
.endc
.end
