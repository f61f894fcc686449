# a sense amplifier design file with a value that is not TOML
kit = "sky130A"

[supply]
avdd = 3.3

[tail]
reference_ua = 40
ratio = 5

[hold]
w = 10
l = 10

[device.pin1]
w = 32 um
l = 1
fingers = 4
