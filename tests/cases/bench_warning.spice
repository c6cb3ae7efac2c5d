Resistive divider with a resistor line that ngspice ignores
V1 in 0 DC 1.2
R1 in out 1k
R2 out 0 3k
r1 a b
.control
op
let vout = v(out)
print vout
.endc
.end
