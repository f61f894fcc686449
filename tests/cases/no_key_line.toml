# case: a line that holds no key, so the error can name none
kit = "sky130A"
this line is not TOML
