# A specification with a binding row and no corner table
kind = "analog"
kit = "sky130"

[[spec]]
name = "gain_xy"
figure = "dc.gain"
min = 0.98
max = 1.01
unit = "V/V"
at = {vdd = [1.4, 1.5, 1.6], temp = [-20, 27, 85]}
