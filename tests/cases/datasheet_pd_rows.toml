
[[spec]]
name = "pd_current_typical"
figure = "pd_current.pd_current_ua"
max = 1
unit = "uA"
corners = ["tt"]

[[spec]]
name = "pd_current_corners"
figure = "pd_current.pd_current_ua"
max = 10
unit = "uA"
