# Case configuration without a chosen driver
[vars]
variant = "base"
