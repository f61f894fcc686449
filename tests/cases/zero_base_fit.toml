# case: no base current at 1 pA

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
kappa = 0.528665
i0_a = 4.66155e-37
residual = 0.02545
window_v = [2.88891, 3.11345]
specific_a = 5.56e-07
n_s = [1.3194, 1.5120, 1.5489, 1.5380]
slope_mv = [78.68, 89.93, 92.06, 91.56]
detector_v = [2.11532, 1.85465, 1.76315]
detector_ib_a = [0, 1.99701e-10, 1.19796e-09]
detector_beta = [0.23681, 4.0075, 7.3475]
light_v = [2.11532, 2.03669, 1.94676, 1.85465, 1.76315]
light_kappa = [0.6951, 0.5595, 0.5252, 0.5219, 0.5364]
light_gv_s = [3.3056e-11, 2.665e-10, 2.5228e-09, 2.4899e-08, 2.5591e-07]
light_gh_r1_s = [2.7135e-11, 2.7269e-10, 2.7285e-09, 2.693e-08, 2.5067e-07]
light_gh_r0p1_s = [6.8001e-13, 1.7293e-11, 2.6317e-10, 2.7979e-09, 2.721e-08]
