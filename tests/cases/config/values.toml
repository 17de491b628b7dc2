name = "values"
count = 4
step = 1.25e-12
corners = ["tt_025C_1v80", 3]
label = 7
huge = inf
cells = "inv_1"

[part]
name = "inner"
