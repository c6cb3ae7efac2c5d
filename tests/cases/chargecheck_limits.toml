# Corners for the charge check's tests
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.00
temp = 25
