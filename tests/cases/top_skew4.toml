# Case configuration with spine_skew4 chosen
[vars]
top = "spine_skew4"
