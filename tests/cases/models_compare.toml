kind = "analog"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# ROWS
# One section of each bench, in one corner run, for the comparison with
# single runs.
[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 10
at = {temp = 27}
corners = ["tt"]

[[spec]]
name = "tc"
figure = "tc.tc_ppm"
max = 150
corners = ["tt"]

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20
at = {temp = -40}
corners = ["tt"]
