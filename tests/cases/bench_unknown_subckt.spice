Divider that calls a subcircuit nobody defined
V1 in 0 DC 1.2
X1 in out nosub
R2 out 0 3k
.control
op
print v(out)
.endc
.end
