# A table with a crossing that shares its process with a corner of the binding rows
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.5
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_rclow"
process = "ss"
vdd = 1.5
temp = 27
res = "low"
cap = "low"

[[spec]]
name = "gain_xy"
figure = "dc.gain"
corners = ["tt", "ss"]
reason = "the specification's corners; the crossing has a row of its own"
min = 0.98
unit = "V/V"
at = {vdd = [1.4, 1.6], temp = [-20, 85]}

[[spec]]
name = "crossing_gain"
figure = "dc.gain"
corners = ["ss_rclow"]
reason = "the crossing only"
min = 0.98
unit = "V/V"
at = {vdd = [1.4], temp = [85]}

# holds at the corner's own supply and temperature
[[spec]]
name = "offset_trimmed"
figure = "trim.offset_mv"
corners = ["tt"]
reason = "mismatch samples at the typical corner"
max = 1.5
unit = "mV"
samples = 4
