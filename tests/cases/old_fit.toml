# case: written before the fit per light level, with no light_a and no figures per light
# G = I0 (W/L) exp(kappa Vg / UT) is NV's drain current with its source at source_v
# with the emitters held at detector_v, a base current of detector_ib_a gives detector_ie_a at a gain of Ie / Ib - 1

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

[corner.tt]
source_v = 1.94676
kappa = 0.528665
i0_a = 4.66155e-37
residual = 0.02545
window_v = [2.88891, 3.11345]
specific_a = 5.56e-07
n_s = [1.3194, 1.5120, 1.5489, 1.5380]
slope_mv = [78.68, 89.93, 92.06, 91.56]
detector_v = [2.11532, 1.85465, 1.76315]
detector_ib_a = [8.08962e-13, 1.99701e-10, 1.19796e-09]
detector_beta = [0.23681, 4.0075, 7.3475]

[corner.ss]
source_v = 1.92585
kappa = 0.527999
i0_a = 5.0408e-37
residual = 0.02531
window_v = [2.88873, 3.11354]
specific_a = 5.403e-07
n_s = [1.3274, 1.5117, 1.5481, 1.5384]
slope_mv = [78.71, 89.97, 92.09, 91.55]
detector_v = [2.09452, 1.83378, 1.74225]
detector_ib_a = [8.07656e-13, 1.90211e-10, 1.08757e-09]
detector_beta = [0.23812, 4.2573, 8.1948]

[corner.ff]
source_v = 1.96764
kappa = 0.529312
i0_a = 4.32336e-37
residual = 0.02556
window_v = [2.88906, 3.11333]
specific_a = 5.718e-07
n_s = [1.3221, 1.5124, 1.5480, 1.5385]
slope_mv = [78.65, 89.90, 92.03, 91.56]
detector_v = [2.13618, 1.87556, 1.78402]
detector_ib_a = [8.09816e-13, 2.09493e-10, 1.31261e-09]
detector_beta = [0.2351, 3.7734, 6.6184]
