# limits with the log_slope_max row left out
kind = "analog"
kit = "sky130"

[[spec]]
name = "log_slope_min"
figure = "logslope.slope_min_mv"
min = 50
