# case: the tt kappa carries a unit, which is not TOML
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

[corner.tt]
source_v = 1.94676
kappa = 0.528665 V/V
i0_a = 4.66154e-37
residual = 0.02545
window_v = [2.88891, 3.11345]
specific_a = 5.56e-07
n_s = [1.3194, 1.5120, 1.5489, 1.5380]
slope_mv = [78.68, 89.93, 92.06, 91.56]
detector_v = [2.11532, 1.85465, 1.76315]
detector_ib_a = [8.08962e-13, 1.99701e-10, 1.19796e-09]
detector_beta = [0.23681, 4.0075, 7.3475]
light_v = [2.11532, 2.03669, 1.94676, 1.85465, 1.76315]
light_kappa = [0.6951, 0.5595, 0.5252, 0.5219, 0.5364]
light_gv_s = [3.3056e-11, 2.665e-10, 2.5228e-09, 2.4899e-08, 2.5591e-07]
light_gh_r1_s = [2.7135e-11, 2.7269e-10, 2.7285e-09, 2.693e-08, 2.5067e-07]
light_gh_r0p1_s = [6.8001e-13, 1.7293e-11, 2.6317e-10, 2.7979e-09, 2.721e-08]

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

[corner.ff]
source_v = 1.96764
kappa = 0.529312
i0_a = 4.32337e-37
residual = 0.02556
window_v = [2.88906, 3.11333]
specific_a = 5.718e-07
n_s = [1.3221, 1.5124, 1.5480, 1.5385]
slope_mv = [78.65, 89.90, 92.03, 91.56]
detector_v = [2.13618, 1.87556, 1.78402]
detector_ib_a = [8.09816e-13, 2.09493e-10, 1.31261e-09]
detector_beta = [0.2351, 3.7734, 6.6184]
light_v = [2.13618, 2.05754, 1.96764, 1.87556, 1.78402]
light_kappa = [0.6960, 0.5602, 0.5259, 0.5225, 0.5368]
light_gv_s = [3.3069e-11, 2.6657e-10, 2.5061e-09, 2.4904e-08, 2.5584e-07]
light_gh_r1_s = [2.7068e-11, 2.7236e-10, 2.7252e-09, 2.6901e-08, 2.5103e-07]
light_gh_r0p1_s = [6.9505e-13, 1.7203e-11, 2.6207e-10, 2.7866e-09, 2.7151e-08]
