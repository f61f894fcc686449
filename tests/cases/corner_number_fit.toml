# case: corner is a number instead of a table of corners
corner = 0.528665

[device]
w = 2
l = 4
avdd = 3.3
vgv = 3
emitters = 8
temp_c = 27
ut_v = 0.0258649
background_a = 1e-10
window_a = [1e-11, 1e-09]
detector_ie_a = [1e-12, 1e-09, 1e-08]
nh_w = 2
nh_l = 4
vgh_r1 = 3
vgh_r0p1 = 2.8873
light_a = [1e-12, 1e-11, 1e-10, 1e-09, 1e-08]

