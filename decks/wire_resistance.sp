drive_couple wire resistance ${corner}
* One kit metal resistor a line, each across its own 1 V source. The kit gives
* the reference temperature of these models as tref, which ngspice ignores with
* a warning and replaces by tnom (27 C), so tnom is set to the kit's value.
.include ${header}
.option tnom=${tnom}
${lines}
.op
.save ${saves}
.end
