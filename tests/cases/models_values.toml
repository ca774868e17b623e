kind = "analog"  # a comment after a value
[[spec]]
name = "a \"quoted\" row"
max = -1.5e-3
stretch = true
corners = ["tt", "ss",]
at = {temp = [-40, 27], vdd = 1.8}
