# Case configuration with spine_chain4 chosen
[vars]
top = "spine_chain4"
