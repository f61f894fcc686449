Space constant at the dim end, attempt 2: shorter NH1 and NH2
=============================================================

NH1 and NH2 are now 1.5/3 um, the W/L of NV (2/4 um) at a shorter length, and
the stored biases are unchanged (VGV 3.0000 V, VGH 3.0000 and 2.8873 V, which
``rowsa size pixel --write`` still gives for this design). The Gh = 0.1 Gv
ladder then reads 0.352 to 0.372 nodes at 1 pA, against the 0.3026 floor, and
every other row holds as before. This is the design we keep.

The idea
--------

The cause study in "Space constant at the dim end, attempt 1: VGH centred on
the light range" found that the ladder loses coupling at 1 pA because NH, at a
tenth of NV's current, runs at 26 fA where the kit's model gives it a local
kappa near 1, against 0.56 at the 100 pA background. Where that change falls
is set by the device's length. Voff' = VOFF + VOFFL / Leff grows more negative
as L shrinks, which moves the step of the subthreshold factor further under
threshold ("Log slope, attempt 1: size and model bin of NV, NH1 and NH2",
"What size and bin can move"). A shorter NH keeps its doubled factor, and so
its gate factor, down to lower currents. At the same time a shorter NH no
longer tracks NV exactly, so its current at VGV changes with the node voltage
in its own way. The measured figures decide between the two.

What was tried
--------------

``studies/dim_end/nh_size.py`` sets NH1 and NH2 to one size, keeps NV at
2/4 um, and scans VGH over 120 mV either side of the value the fit gives, in
2 mV steps, with the sign-off's ladder deck at 1 pA, 100 pA and 10 nA
(schematic, tt). For each ratio it reports the span of VGH that holds all
three levels, the VGH of the widest least margin, and the least margin at the
VGH that the fit gives (``bias_for`` of the ladder module, the value that
``rowsa size pixel --write`` stores). The least margin is the smaller of
lambda/min - 1 and 1 - lambda/max over the levels. Every size draws a
20 x 20 um cell with 22.66% fill in ``geometry()``, except 4/4 um
(24.77 um wide).

Figures
-------

From ``studies/dim_end/nh_size.md`` (the run at commit e33c3c7, schematic,
tt):

============  ==========  =============  ==========  =============  ==========  =============
NH1 and NH2   Gh = Gv     Gh = Gv        Gh = Gv at  Gh = 0.1 Gv    Gh = 0.1    Gh = 0.1 Gv
(W/L um)      span (mV)   best margin    fit's VGH   span (mV)      Gv best     at fit's VGH
============  ==========  =============  ==========  =============  ==========  =============
2/4 (before)  35.2        +18.6%         +17.3%      10.2           +4.6%       -14.9%
2/4.45        30.0        +16.2%         +14.3%      3.1            +1.4%       -20.6%
1.75/3.5      43.6        +22.1%         +15.5%      23.2           +10.0%      -0.7%
1.5/3         47.4        +22.4%         +11.4%      39.9           +16.2%      +14.1%
1.4/2.8       45.7        +21.3%         +8.5%       47.7           +18.7%      +12.9%
1.25/2.5      43.6        +20.0%         +3.9%       60.1           +22.3%      +10.6%
1.2/2.4       42.8        +19.6%         +2.2%       63.6           +23.3%      +9.7%
1/2           40.1        +18.2%         -6.2%       65.6           +21.8%      +0.2%
0.8/1.6       36.1        +16.3%         -18.0%      60.8           +19.7%      -10.4%
0.6/1.2       34.6        +15.6%         -50.4%      59.0           +19.1%      -35.4%
2/3           48.0        +23.4%         +13.8%      34.6           +14.3%      +13.0%
2/2.45        48.4        +22.5%         +7.9%       54.9           +20.9%      +12.6%
2/2.2         48.2        +22.3%         +5.1%       64.5           +23.3%      +11.1%
2/2           48.3        +22.3%         +2.9%       69.5           +24.7%      +9.1%
4/2.45        50.1        +24.5%         +10.2%      43.9           +17.4%      +12.8%
1/4           45.2        +20.9%         +16.2%      24.4           +10.4%      +0.7%
0.5/4         35.1        +15.9%         -7.0%       37.8           +15.3%      +2.7%
0.42/4        30.6        +13.6%         -24.5%      41.9           +16.8%      -7.7%
0.42/2        32.9        +14.6%         -52.7%      59.0           +19.2%      -37.3%
4/4           24.0        +13.3%         +7.0%       none           -2.7%       -25.7%
============  ==========  =============  ==========  =============  ==========  =============

A shorter NH widens the Gh = 0.1 Gv span from 10 mV to 40 to 70 mV. At 2/2 um
the three levels agree within 0.003 nodes (0.3777, 0.3800 and 0.3774 at its
best VGH). The shorter the device, the further its best VGH moves from the
fit's, because the fit's kappa is NV's. Among sizes with NV's W/L, 1.5/3 um
has the widest least margin at the fit's own VGH (+11.4% and +14.1%). Sizes
with a larger W/L than NV's, such as 2/3 um (+13.0%), need a gate factor
under 0.1 at Gh = 0.1 Gv, which ``rowsa size pixel`` refuses as outside its
fit. They could only be kept with VGH written by hand, and the design flow
would then not reproduce its own biases.

The same scan on the extracted 1.5/3 um pixel at all three corners
(``studies/dim_end/vgh_attempt2.md``, a copy of commit cad31be with the new
size, drawn with ``make netlists layout`` and extracted with ``signoff extract
signoff/pixel.toml``) holds Gh = Gv from 2.9674 to 3.0086 V and Gh = 0.1 Gv
from 2.8710 to 2.9047 V. The stored 3.0000 and 2.8873 V lie inside both.

Sign-off
--------

``make signoff`` at commit 5dbbbad (and again at 801ef5e, with the same
figures), on the netlist extracted with RC
parasitics. The rows at 100 pA are ``lambda_ratio_1`` and
``lambda_ratio_0p1``, and those at 1 pA and 10 nA the two ``_light`` rows.

====================  ======  ======  ======  ======  ======  ======  ================
Figure                tt      ss      ff      tt      ss      ff      Limit
                      before  before  before  1.5/3   1.5/3   1.5/3
====================  ======  ======  ======  ======  ======  ======  ================
Gh = Gv, 1 pA         0.9419  0.9425  0.9414  1.1519  1.1170  1.1877  0.7793 to 1.2988
Gh = Gv, 100 pA       1.0742  1.0750  1.0735  1.1295  1.0982  1.1618  0.7793 to 1.2988
Gh = Gv, 10 nA        1.0297  1.0293  1.0302  1.0695  1.0392  1.1007  0.7793 to 1.2988
Gh = 0.1 Gv, 1 pA     0.2554  0.2558  0.2551  0.3619  0.3520  0.3722  0.3026 to 0.5044
Gh = 0.1 Gv, 100 pA   0.4083  0.4090  0.4077  0.4333  0.4246  0.4422  0.3026 to 0.5044
Gh = 0.1 Gv, 10 nA    0.4114  0.4118  0.4110  0.4244  0.4158  0.4332  0.3026 to 0.5044
====================  ======  ======  ======  ======  ======  ======  ================

The least margin is now 8.6% (Gh = Gv at 1 pA, ff, under the 1.2988 ceiling),
and at Gh = 0.1 Gv 16.3% over the floor (1 pA, ss) and 12.3% under the
ceiling (100 pA, ff). The other rows:

====================  ==============================  ==============================
Row                   Before (commit 27ff06f)         NH1 and NH2 at 1.5/3 um
====================  ==============================  ==============================
log_slope_min         77.34 mV at ff                  77.29 mV at ff
log_slope_max         92.41 mV at ss (missed)         92.41 mV at ss (missed)
settle                216.2 to 220.5 ns               215.2 to 219.8 ns
column_out_low        0.666 V at ss                   0.666 V at ss
column_out_high       1.123 V at ff                   1.123 V at ff
fpn_sigma (stretch)   11.70 mV                        10.63 mV
pitch_x, pitch_y      20 x 20 um                      20 x 20 um
fill_factor           22.655%                         22.655%
====================  ==============================  ==============================

The whole run ends SIGNOFF OPEN with ``log_slope_max`` as the one open row.
DRC, LVS, extraction, the LEF, rebuilt and lock checks and the five planted
faults pass. The "Before" figures are ``signoff run signoff/pixel.toml --only
spec`` on an export of commit 27ff06f, whose design is the one this issue
started from. The fixed-pattern figure moves by 1.1 mV with the same seeds,
although NH1 and NH2 tie both ends to the node in that bench and carry no
current. We take it to be the samples' random draws falling differently on the
resized devices, and did not trace it. No other row moves by more than 0.7 ns
or 0.05 mV.

The cause study's probes on the kept design (``cause.py --label nh-1.5-3`` at
commit 10c64e2, ``studies/dim_end/cause_nh_1.5_3.md``, schematic, tt) show why
it works:

========================  ======================  =======================
Figure                    NH1 and NH2 at 2/4 um   NH1 and NH2 at 1.5/3 um
========================  ======================  =======================
NH / NV current, 1 pA     0.0261                  0.0899
NH / NV current, 100 pA   0.0963                  0.1149
NH kappa, 1 pA node       0.958                   0.773
NH kappa at 100 fA        0.895                   0.775
Gh/Gv, 1 pA               0.0212                  0.0727
Gh/Gv, 100 pA             0.1035                  0.1226
Gh/Gv, 10 nA              0.1058                  0.1156
========================  ======================  =======================

The shorter NH carries 20% more than NV at the same gate, and its local kappa
is lower at every current under 10 pA, so at the 1 pA node it runs at 90 fA
with kappa 0.77 instead of 26 fA with 0.96. Gh/Gv now falls by 1.7 times from
100 pA to 1 pA instead of 4.9 times. Leakage, the emitters and gmin still move
the 1 pA figure by under 0.0015 nodes. NV is unchanged, so its n_s still
falls from 1.54 to 1.17 at 1 pA, and that remains the larger part of what is
left.

The corners spread the ladder more than before, about 3% either side of tt
against 0.1%. NH and NV now differ in length, and the corners' threshold
shifts do not move a 3 um and a 4 um device by exactly the same amount. We
did not separate that further. The planted NH1 fault is written again for the
new size (``w = 1.5`` to ``w = 15.0``) and still fails ``lambda_ratio_1``.

Verdict
-------

NH1 and NH2 at 1.5/3 um meet ``lambda_ratio_0p1_light`` and every other row
at the biases the fit gives, with at least 8.6% margin on every lambda row.
We keep it as the design. The figure that binds is now Gh = Gv at 1 pA, ff.
Writing VGH by hand would centre both ratios better (the extracted scan finds
+19.5% at 2.9877 V and +13.8% at 2.8850 V), and a size with a larger W/L than
NV's would as well, but both need a tool that sizes VGH over the light range
rather than at the 100 pA background.

Not covered
-----------

The new size has not been run for mismatch beyond the sign-off's own
fixed-pattern row. NH's gate area falls from 8 to 4.5 um2, so its threshold
spread grows by about a third, which spreads Gh/Gv from pixel to pixel in an
array. The grid bench was run by ``make signoff`` (its figures are in the
build log) and feeds no row. Temperatures other than 27 C were not run.

Runs
----

.. code-block:: text

   cd studies/dim_end
   ../../.venv/bin/python nh_size.py > nh_size.md                # about 15 minutes, three jobs
   ../../.venv/bin/python vgh.py --design COPY/design/pixel.toml \
       --netlist COPY/build/extracted/pixel.spice --label attempt2-nh-1.5-3 --span 0.04
   make committed views signoff                                 # from the project's root
