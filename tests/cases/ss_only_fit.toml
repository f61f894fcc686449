# case: ss alone, without tt, the corner the biases are sized at
# G = I0 (W/L) exp(kappa Vg / UT) is NV's drain current with its source at source_v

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

[corner.ss]
source_v = 1.92585
kappa = 0.527999
i0_a = 5.04082e-37
residual = 0.0253
window_v = [2.88873, 3.11354]
specific_a = 5.403e-07
n_s = [1.3274, 1.5117, 1.5481, 1.5384]
slope_mv = [78.71, 89.97, 92.09, 91.55]
detector_v = [2.09452, 1.83378, 1.74225]
detector_ib_a = [8.07656e-13, 1.90211e-10, 1.08757e-09]
detector_beta = [0.23812, 4.2573, 8.1948]
light_v = [2.09452, 2.01582, 1.92585, 1.83378, 1.74225]
light_kappa = [0.6942, 0.5588, 0.5246, 0.5213, 0.5361]
light_gv_s = [3.3041e-11, 2.6641e-10, 2.5044e-09, 2.4892e-08, 2.5597e-07]
light_gh_r1_s = [2.7135e-11, 2.7317e-10, 2.7336e-09, 2.6928e-08, 2.5044e-07]
light_gh_r0p1_s = [6.9158e-13, 1.7381e-11, 2.6449e-10, 2.8063e-09, 2.7286e-08]
