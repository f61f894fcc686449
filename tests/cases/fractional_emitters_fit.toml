# case: the emitter count is not a whole number

[device]
w = 2
l = 4
avdd = 3.3
vgv = 3
emitters = 8.5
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
