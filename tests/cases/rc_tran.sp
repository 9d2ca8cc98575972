RC ramp transient
vin in 0 pwl(0 0 100p 0 200p 1.8)
r1 in out 1k
c1 out 0 20f
.tran 20p 600p
.save v(in) v(out) i(vin)
.end
