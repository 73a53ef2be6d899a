# A row with no supply list whose corner has no supply of its own
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "gain_xy"
figure = "dc.gain"
corners = ["tt"]
min = 0.98
unit = "V/V"
at = {temp = [-20, 85]}
