# case: the NV width carries a unit, which is not TOML
kit = "sky130A"

[supply]
avdd = 3.3

[bias]
vgv = 3.0
vgh_r1 = 3.0
vgh_r0p1 = 2.8874
keeper_na = 100.0

# thick-oxide nfets, sizes in um
[device.nv]
w = 2.0 um
l = 4.0

[device.nh1]
w = 2.0
l = 4.0

[device.nh2]
w = 2.0
l = 4.0

[device.nsf]
w = 1.0
l = 0.5

[device.nsel]
w = 1.0
l = 0.5

[device.nk]
w = 0.42
l = 4.0

[capacitor]
w = 0.0
l = 0.0

# vertical PNP emitters of 3.40 x 3.40 um in one floating n-well
[detector]
emitters = 8
