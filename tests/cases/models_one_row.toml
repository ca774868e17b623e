kind = "analog"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# BINDING ROWS
[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 10
unit = "uA"
at = {temp = 27}
corners = ["tt"]
