Resistive divider for the ngspice session test
V1 in 0 DC 1.2
R1 in out 1k
R2 out 0 3k
.control
op
let vout = v(out)
print vout
.endc
.end
