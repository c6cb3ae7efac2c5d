# Specification with no corner
kind = "cells"

[[spec]]
name = "skew"
figure = "spine.skew_ps"
max = 50
unit = "ps"
