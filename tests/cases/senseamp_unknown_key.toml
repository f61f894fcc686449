# the committed sense amplifier design with a key the tool does not read
kit = "sky130A"

[supply]
avdd = 3.3

# the reference current comes in on IREF, and the tail mirror is the reference device repeated
[tail]
reference_ua = 40
ratio = 5

# second MIM plates of both holds, um
[hold]
depth = 2
w = 10
l = 10

[device.pin1]
w = 32
l = 1
fingers = 4

[device.pin2]
w = 32
l = 1
fingers = 4

[device.pl1]
w = 8
l = 1
fingers = 2

[device.pl2]
w = 8
l = 1
fingers = 2

[device.nl1]
w = 4
l = 1
fingers = 2

[device.nl2]
w = 4
l = 1
fingers = 2

[device.pref]
w = 4
l = 1
fingers = 2

[device.pclk]
w = 20
l = 0.5
fingers = 4

[device.ns1]
w = 1
l = 0.5
fingers = 1

[device.ns2]
w = 1
l = 0.5
fingers = 1

[device.nreset]
w = 1
l = 0.5
fingers = 1
