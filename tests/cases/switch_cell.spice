* A stand-in inverter for the hand-calculation tests of energy and leakage. Two
* switches that are never on together pull the output to the rails, so a rising
* output draws exactly (load + cint) VDD^2 from the supply and the leakage of
* either state is VDD^2 / roff.
.model pullup sw vt=1.1 vh=0.1 ron=1k roff=1g
.model pulldown sw vt=1.1 vh=0.1 ron=1k roff=1g
.subckt drive_couple_switch A VGND VNB VPB VPWR Y
s1 VPWR Y VPWR A pullup
s2 Y VGND A VGND pulldown
cint Y VGND 5f
cin A VGND 1f
.ends drive_couple_switch
