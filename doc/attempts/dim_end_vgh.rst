Space constant at the dim end, attempt 1: VGH centred on the light range
========================================================================

At the stored biases (VGV 3.0 V, VGH 2.8873 V) the Gh = 0.1 Gv ladder reads
0.2554, 0.2558 and 0.2551 nodes at 1 pA (tt, ss, ff, extracted), under the
0.3026 floor of ``lambda_ratio_0p1_light``, while 100 pA and 10 nA give 0.408
to 0.412. This attempt keeps every size and moves only ``bias.vgh_r0p1``, to
the VGH that centres the three light levels in the 0.3026 to 0.5044 window.
It holds every lambda row at every corner, but only with a 4.1% margin, at
VGH = 2.9091 V. The first part of the report finds the cause of the drop,
because it decides what the other two attempts try.

Why the ladder couples less at 1 pA
-----------------------------------

The ladder's small-signal decay is set by the conductance of NH at
Vds = 0 against the source conductance of NV, both at the node's own voltage.
``studies/dim_end/cause.py`` measures these on single devices at the node
voltage of each light level, then each leakage path at the node, and then the
sign-off's ladder deck with each path changed (schematic, tt, gmin 1e-15,
the run at commit cad31be, written to ``studies/dim_end/cause.md``). The
closed form of the measured Gh/Gv meets the ladder within 0.0006 nodes, so the
two devices alone account for the figure.

======  ========  ======  ========  =========  ========  ======  ======  ======
Light   Node (V)  NV n_s  NV kappa  NH/NV      NH kappa  Gh/Gv   Closed  Ladder
======  ========  ======  ========  =========  ========  ======  ======  ======
1 pA    2.1128    1.170   0.697     0.0261     0.958     0.0212  0.2568  0.2574
10 pA   2.0366    1.450   0.560     0.0633     0.746     0.0638  0.3486
100 pA  1.9470    1.543   0.525     0.0963     0.561     0.1035  0.4084  0.4084
1 nA    1.8546    1.553   0.522     0.1031     0.523     0.1116  0.4192
10 nA   1.7631    1.511   0.537     0.1010     0.520     0.1058  0.4114  0.4114
======  ========  ======  ========  =========  ========  ======  ======  ======

The kappa columns are UT gm / I of each device at its own current (NV at
VGV, NH saturated at VGH), n_s is NV's current over its source conductance
times UT, NH/NV is the ratio of their saturated currents, and "Closed" is the
closed form of the measured Gh/Gv. Between 100 pA and 1 pA, Gh/Gv falls by
4.9 times. Two things do it, and both are the slope factor of the kit's model.

* NH carries a tenth of NV's current, so at the 1 pA node it runs at 26 fA,
  deep under the step in the model's subthreshold factor that the log slope
  attempts describe ("Log slope, attempt 1: size and model bin of NV, NH1 and
  NH2", "How the kit's model sets the slope"). There its local kappa is 0.96,
  against 0.56 at the 100 pA background where it runs at 10 pA, so the same
  112.7 mV gate offset cuts its current by 38 times instead of 10. The NH to
  NV current ratio falls from 0.096 to 0.026, a factor of 3.7.
* NV's own source slope factor falls from 1.54 to 1.17 at 1 pA, so Gv rises
  by 1.32 times against its current.

NH's local kappa depends on its current and hardly on its source voltage. A
gate sweep at the source voltages of the 1 pA and the 10 nA node gives 0.895
and 0.894 at 100 fA, 0.706 and 0.714 at 1 pA, and 0.561 and 0.559 at 10 pA.

The leakage at the node is three to four decades under Gv at 1 pA.

======  =========  ==========  ======================  ======================
Light   Gv (S)     Emitters    Bulks of NV, NH, NSF    DC into emitters (A)
======  =========  ==========  ======================  ======================
1 pA    3.59e-11   2.3e-4 Gv   1.1e-4 Gv               2.7e-14
100 pA  2.51e-9    3.3e-6 Gv   1.5e-6 Gv               2.6e-14
10 nA   2.56e-7    3.2e-8 Gv   1.2e-7 Gv               2.4e-14
======  =========  ==========  ======================  ======================

The bulk figure is the same with the extracted junction areas to three
digits, because at these reverse biases it is mostly the 1e-15 S of gmin on
each junction. The ladder with each path changed agrees:

=======================================================  ======  ======  ======
Ladder pixel (Gh = 0.1 Gv, schematic unless named)       1 pA    100 pA  10 nA
=======================================================  ======  ======  ======
Committed                                                0.2574  0.4084  0.4114
Emitters taken out (the ideal sink alone)                0.2567  0.4083  0.4114
NSF taken out                                            0.2569  0.4084  0.4114
Extracted junction areas on NV, NH1, NH2 and NSF         0.2560  0.4083  0.4114
1e-15 S more on every node and base junction             0.2581  0.4084  0.4114
Extracted pixel                                          0.2554  0.4083  0.4114
=======================================================  ======  ======  ======

No leakage path, the emitters' own conductance or gmin moves the 1 pA figure
by more than 0.002 nodes, against the 0.047 it lacks. Adding gmin's value a
second time as resistors shows what gmin itself does, without running ngspice
at any other gmin. The drop is the slope factor. Since the gate factor of NH
depends on NH's own current, a fixed VGH - VGV can't give one Gh/Gv over four
decades, and the design choices that act on it are the VGH (this attempt), the
device in which NH runs (attempt 2) and a ratio set by geometry at one gate
voltage (attempt 3).

What was tried
--------------

On the discrete ladder (r + 1/r = 2 + Gv/Gh, lambda = -1/ln r) the floor of
0.3026 nodes needs Gh/Gv of 0.040 and the 0.5044 ceiling allows 0.18, 4.5
times apart, while the committed bias spreads Gh/Gv 4.9 times from 1 pA to
10 nA. That suggested no VGH can hold all three levels. The spread is not
fixed, though. Raising VGH lifts NH at the dim end out of the high-kappa
region, and there a millivolt of VGH moves Gh/Gv by more than at 10 nA. So
``studies/dim_end/vgh.py`` scans VGH in 1 mV steps over 30 mV either side of
each stored value, on the extracted pixel, at 1 pA, 100 pA and 10 nA and at
tt, ss and ff, and reports the span that holds every level and corner and the
VGH of the widest least margin. The least margin is the smaller of
lambda/0.3026 - 1 and 1 - lambda/0.5044 over the nine figures. The scan
reproduces the sign-off figures at the stored VGH to the fourth digit.

Figures
-------

The scan at commit 27ff06f, on ``build/extracted/pixel.spice`` of the
committed layout (``studies/dim_end/vgh_attempt1.md``):

============  ======  ======  ======  ======  ======  ======  ======  ======  ======
VGH (V)       tt      ss      ff      tt      ss      ff      tt      ss      ff
              1 pA    1 pA    1 pA    100 pA  100 pA  100 pA  10 nA   10 nA   10 nA
============  ======  ======  ======  ======  ======  ======  ======  ======  ======
2.8873        0.2554  0.2559  0.2551  0.4083  0.4090  0.4077  0.4114  0.4118  0.4110
2.9023        0.2948  0.2952  0.2943  0.4577  0.4584  0.4571  0.4574  0.4578  0.4571
2.9091        0.3158  0.3163  0.3154  0.4828  0.4835  0.4822  0.4809  0.4813  0.4805
2.9123        0.3266  0.3271  0.3261  0.4953  0.4960  0.4946  0.4926  0.4929  0.4922
============  ======  ======  ======  ======  ======  ======  ======  ======  ======

Every level holds from 2.9051 to 2.9143 V, a 9.2 mV window. At 2.9091 V the
1 pA figure at ff is 4.2% over the floor and the 100 pA figure at ss 4.1%
under the ceiling. Gh = Gv stays at 3.0000 V, where its least margin is 17.2%
(1.0750 at 100 pA, ss), and its own best VGH would be 2.9984 V (18.4%).

``signoff run signoff/pixel.toml --only spec`` on an export of commit 27ff06f
with ``bias.vgh_r0p1 = 2.9091`` and ``make netlists layout`` run gives the same
figures on the extracted pixel:

===================  ======  ======  ======  ===============
Figure               tt      ss      ff      Limit
===================  ======  ======  ======  ===============
Gh = Gv, 1 pA        0.9419  0.9425  0.9414  0.7793 to 1.2988
Gh = Gv, 100 pA      1.0742  1.0750  1.0735  0.7793 to 1.2988
Gh = Gv, 10 nA       1.0297  1.0293  1.0302  0.7793 to 1.2988
Gh = 0.1 Gv, 1 pA    0.3158  0.3163  0.3154  0.3026 to 0.5044
Gh = 0.1 Gv, 100 pA  0.4828  0.4836  0.4821  0.3026 to 0.5044
Gh = 0.1 Gv, 10 nA   0.4809  0.4813  0.4805  0.3026 to 0.5044
===================  ======  ======  ======  ===============

Every other row read as on the committed design (log slope 77.34 to 92.41 mV,
settle 216.2 to 220.5 ns, column output 0.666 to 1.123 V, fixed-pattern sigma
11.70 mV, fill 22.66%, 20 x 20 um), because VGH at Gh = 0.1 Gv enters only
the ladder and grid benches. ``log_slope_max`` stays open, and the pending row
of ``lambda_ratio_0p1_light`` would have to go.

Verdict
-------

VGH alone holds ``lambda_ratio_0p1_light`` and every other lambda row, against
the issue's arithmetic, but inside a 9 mV window and with a 4.1% margin. The
corners move these figures by under 0.3%, so the margin is real on the models,
but a bias generator would have to hold VGH within 4 mV of 2.9091 V. The
stored value is also no longer the one ``rowsa size pixel --write`` works out
from the fit, so the design flow would write 2.8873 V back. Attempt 2 holds
the row with twice this margin at the VGH the fit gives, and is kept instead.

Runs
----

From the project's root, after ``make layout`` and ``signoff extract
signoff/pixel.toml``:

.. code-block:: text

   cd studies/dim_end
   ../../.venv/bin/python cause.py > cause.md          # about 45 s
   ../../.venv/bin/python vgh.py --netlist ../../build/extracted/pixel.spice --label attempt1

Each scan runs three ngspice jobs at a time, one thread each, under
``build/runs/dim_end/``. The cause study runs at tt alone and on the
schematic, except for the extracted ladder. The single-device tables were not
run at ss and ff, because the scans show the corners moving lambda by 0.001.
