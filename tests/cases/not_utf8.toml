# case: a byte that is not UTF-8 (µm)
kit = "sky130A"
