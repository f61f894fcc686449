kind = "analog"
[[spec]
name = "log_slope_max"
