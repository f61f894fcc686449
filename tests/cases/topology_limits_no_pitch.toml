# limits of the pixel with the pitch rows left out
kind = "analog"
kit = "sky130"

[[spec]]
name = "log_slope_min"
figure = "logslope.slope_min_mv"
min = 50

[[spec]]
name = "log_slope_max"
figure = "logslope.slope_max_mv"
max = 70
