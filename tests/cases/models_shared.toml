# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

# ROWS
# Two rows read the op bench at the same points, so they share its runs.
[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 10
at = {temp = [-40, 27, 125]}
corners = ["tt"]

[[spec]]
name = "ib"
figure = "op.ib_ua"
min = 0.2
at = {temp = [-40, 27, 125]}
corners = ["tt"]

[[spec]]
name = "tc"
figure = "tc.tc_ppm"
max = 150
corners = ["tt", "ss"]
