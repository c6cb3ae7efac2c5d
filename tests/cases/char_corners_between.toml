# Two corners around a specification table
kind = "cells"

[[corner]]
name = "slow"   # slow models, hot
process = "ss"
vdd = 1.60
temp = 100
margin = 0.1

[[spec]]
name = "far_end_slew"
vdd = 3.3
process = "nokit"
corners = ["ss"]

[[corner]]
name = "fast"
process = "ff"
vdd = 1.95
temp = -40
