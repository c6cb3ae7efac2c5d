* Stand-in model header
.param vdd=1.8
