* A stand-in cell for the hand-calculation tests: the input drives a resistor
* into a capacitor, so the ramp response and the input charge are known.
.subckt drive_couple_rc A VGND VNB VPB VPWR Y
r1 A Y 10k
c1 Y VGND 10f
.ends drive_couple_rc
