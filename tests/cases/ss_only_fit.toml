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
