# A specification whose binding row lists supplies and no temperatures
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "gain_xy"
figure = "dc.gain"
min = 0.98
max = 1.01
unit = "V/V"
at = {vdd = [1.4, 1.5, 1.6]}
