Divider with a measure that cannot trigger
V1 in 0 PWL(0 0 10p 0 60p 1.2)
R1 in out 1k
R2 out 0 3k
.control
tran 1p 200p
meas tran tcross trig v(out) val=5 rise=1 targ v(out) val=0.6 rise=1
print tcross
.endc
.end
