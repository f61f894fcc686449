# case: the tt kappa carries a unit, which is not TOML
# G = I0 (W/L) exp(kappa Vg / UT) is NV's drain current with its source at source_v

[device]
w = 2
l = 4
avdd = 3.3
vgv = 3
temp_c = 27
ut_v = 0.0258649
background_a = 1e-10
window_a = [1e-11, 1e-09]

[corner.tt]
source_v = 1.94676
kappa = 0.528665 V/V
i0_a = 4.66154e-37
residual = 0.02545
window_v = [2.88891, 3.11345]
specific_a = 5.56e-07
n_s = [1.3194, 1.5120, 1.5489, 1.5380]
slope_mv = [78.68, 89.93, 92.06, 91.56]

[corner.ss]
source_v = 1.92585
kappa = 0.527999
i0_a = 5.04082e-37
residual = 0.0253
window_v = [2.88873, 3.11354]
specific_a = 5.403e-07
n_s = [1.3274, 1.5117, 1.5481, 1.5384]
slope_mv = [78.71, 89.97, 92.09, 91.55]

[corner.ff]
source_v = 1.96764
kappa = 0.529312
i0_a = 4.32337e-37
residual = 0.02556
window_v = [2.88906, 3.11333]
specific_a = 5.718e-07
n_s = [1.3221, 1.5124, 1.5480, 1.5385]
slope_mv = [78.65, 89.90, 92.03, 91.56]
