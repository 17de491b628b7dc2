name = "broken"
corners = ["tt_025C_1v80"
output = "build/lib"
