# Sign-off configuration whose chosen driver is spine_skew4

[vars]
top = "spine_skew4"
