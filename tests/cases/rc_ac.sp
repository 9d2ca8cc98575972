RC low pass AC
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.ac dec 5 1k 1g
.save v(out)
.end
