Log slope, attempt 1: size and model bin of NV, NH1 and NH2
===========================================================

Can a size of NV, with NH1 and NH2 kept at NV's size, bring every decade of
the node's log slope from 1 pA to 10 nA down to 70 mV (row ``log_slope_max``)
without losing another row? It cannot. The best size that the 20 um cell holds
is 4/2.45 um, drawn as two 2 um fingers, and it gives 92.27 mV per decade at ss
after extraction, against 92.41 mV for the committed 2/4 um. It meets every
other row that was measured. The least figure of any size tried is 84.75 mV, at
100/20 um (the largest device the design file allows, in a cell 3050 um wide),
and there the lowest decade has already dropped to 47.3 mV, under the 50 mV of
``log_slope_min``.

Figures marked "study" come from one run of ``studies/log_slope/geometry.py``
(schematic netlists, ngspice 45, ``.lib`` process corners tt, ss and ff of the
combined library, gmin 1e-15, one thread a run). Figures marked "sign-off" come
from ``make signoff`` on this branch and from ``make committed layout signoff``
on a copy of the project with the 4/2.45 um size (see "Commands").

How the kit's model sets the slope
----------------------------------

The node settles where NV carries the photocurrent, so the drop per decade is

.. code-block:: text

   S = ln(10) UT n / (1 + gamma' + gds/gm)

with n = ID / (UT gm) the subthreshold factor and gamma' = gmbs/gm the body
factor of NV at its operating point. For the committed NV at 1 nA the study
reads n = 1.916, gamma' = 0.233 and gds/gm = 0.0013, which gives 92.5 mV. The
bench measures 92.37 mV for the decade that ends there.

That n is twice the model's own. The kit's BSIM4 cards compute the effective
gate drive as

.. code-block:: text

   Vgsteff = n UT ln(1 + exp(m x)) / (m + n (Coxe/Cdep0) exp((Voff' - (1 - m) Vgst) / (n UT)))

   x = Vgst / (n UT),  Vgst = Vgs - Vth,  m = 0.5 + atan(MINV) / pi,  Voff' = VOFF + VOFFL / Leff

Far below threshold the second term of the denominator wins and the current
goes as exp(Vgst / (n UT)). Nearer threshold the first term wins and the
current goes as exp(m Vgst / (n UT)). Every bin has MINV = 0, so m = 0.5 and
the subthreshold factor doubles from one band to the other. The two terms are
equal at

.. code-block:: text

   Vgst_c = (Voff' - n UT ln(m Cdep0 / (n Coxe))) / (1 - m)

which is -0.561 V for the committed NV (Leff 3.847 um, Voff' = -0.317 V). NV
works at Vgst = -0.526 V at 1 pA, just above the crossing, and at -0.100 V at
10 nA, well inside the doubled band.

The model's own n is 1 + (NFACTOR Cdep + CIT) / Coxe. With the body at AGND and
the source near 1.9 V it is 0.95 to 0.97, and gamma' is about 0.22, so the deep
band gives about 47 mV per decade and the doubled band about 93 mV. Note that
CIT = -8e-4 F/m2 takes 0.27 off n. Without it n would be 1.23 and the deep band
would sit at the textbook 60 mV.

What size and bin can move
--------------------------

The kit's ``sky130_fd_pr__nfet_g5v0d10v5`` has 56 bins, on length edges of 0.5,
0.6, 0.8, 1, 2, 4, 8 and 20.2 um and width edges of 0.42, 0.75, 1, 3, 5, 7, 15,
20 and 1010 um. Every bin carries the same VOFF (-0.20613 V), VOFFL
(-4.258e-7 m), MINV (0), CIT (-8e-4), CDSC, CDSCB and CDSCD (all 0), K1
(0.88325), K3B, LPEB, NDEP (1.7e17 cm-3) and TOXE (11.6 nm). Only NFACTOR,
VTH0 and K2 differ, each with its own 1/Leff, 1/Weff and 1/(Leff Weff) terms.
The study prints the whole bin table.

So there are three levers, and we expected each to move the slope only a
little.

1. A longer L makes Voff' less negative, which moves the crossing up towards
   threshold. At L = 20 um Voff' is -0.228 V and the crossing -0.38 V.
2. A larger W/L carries a given current at a lower Vgst. Together with the
   first lever this slides the four decades towards the deep band.
3. The bin sets NFACTOR and K2, so it moves n and gamma' by a few percent. It
   cannot move VOFF, VOFFL, MINV or CIT.

The third lever cannot reach the window by itself. At the committed operating
point, the deep band reaches 50 mV only with NFACTOR at 1.214 or more, and the
doubled band falls to 70 mV only with NFACTOR at -0.049 or less. Over the
corners and middle of every bin's own range, NFACTOR runs from 0.711
(``nhv_model.7`` at 20/0.5 um) to 1.160 (``nhv_model.50`` at 0.42/20.2 um). No
bin therefore puts a whole band inside 50 to 70 mV. The most that size can do
is to place the turn from one band to the other inside the range, and that turn
crosses the window in about two decades of current. The 10/20 um NV of the
plan (Rowsa architecture, "Log slope") shows this, with 52.6 and 67.5 mV in the lower two decades and 84.8 mV in the
third.

Folding decides the bin after extraction. The layout writer folds the matched
row into fingers of at most 2 um, and Magic extracts each finger as a device of
its own (six 2/2.45 um devices for the 4/2.45 um pixel), so every drawn NV
wider than 2 um lands in the 1 to 3 um width bins. The schematic netlist has
one instance with the whole width, and a one-off deck with a 4/2.45 um
instance and nf=2 was given ``nhv_model.31`` by ngspice's ``show``, which is
the same bin as one 4 um instance. So ngspice bins an nf= instance by its
total width. The study therefore runs the sizes wider than 2 um both as one
instance and with one instance a finger as drawn (all but 100/20 um). Note that ngspice put L = 4 um
into the 2 to 4 um bin and L = 0.8 um into the 0.6 to 0.8 um bin.

Variants
--------

The cell scan (``--cells``) tries every width from 0.45 to 12.5 um at every
length from 0.5 to 5 um, in 0.05 um steps, with the layout writer's folding.
The widest device that keeps the 20 um cell is 12 um at L = 0.5 um, 10 um up
to 0.6 um, 8 um up to 0.95 um, 6 um up to 1.25 um, 4 um up to 2.45 um and 2 um
up to 4.45 um. Nothing fits from 4.5 um on. The largest gate is 4/2.45 um
(9.8 um2 against 8 um2 committed). Each variant sets NV, NH1 and NH2 to the
same size. The bin is the one that ngspice named for NV at tt, and NFACTOR, K2
and Voff' are worked out from it at the finger's size.

=================  =========  ============  ============  ============  =======  =======  =========
Variant            W/L (um)   Fingers (um)  Cell (um)     Bin           NFACTOR  K2       Voff' (V)
=================  =========  ============  ============  ============  =======  =======  =========
committed          2/4        1 x 2         20 x 20       nhv_model.38  0.9561   -0.0362  -0.3168
longest            2/4.45     1 x 2         20 x 20       nhv_model.37  0.9679   -0.0366  -0.3052
largest            4/2.45     1 x 4         20 x 20       nhv_model.31  0.9043   -0.0349  -0.3915
largest-drawn      4/2.45     2 x 2         20 x 20       nhv_model.38  0.9321   -0.0335  -0.3915
wide-1p2           6/1.2      1 x 6         20 x 20       nhv_model.25  0.8594   -0.0301  -0.6128
wide-1p2-drawn     6/1.2      3 x 2         20 x 20       nhv_model.39  0.9075   -0.0263  -0.6128
wide-0p8           8/0.8      1 x 8         20 x 20       nhv_model.20  0.8218   -0.0219  -0.8643
wide-0p8-drawn     8/0.8      4 x 2         20 x 20       nhv_model.41  0.9046   -0.0225  -0.8643
widest             12/0.5     1 x 12        20 x 20       nhv_model.21  0.7468   -0.0336  -1.4333
widest-drawn       12/0.5     6 x 2         20 x 20       nhv_model.42  0.9133   -0.0286  -1.4333
narrow-0p6         0.6/4.45   1 x 0.6       20 x 20       nhv_model.51  1.0546   -0.0340  -0.3052
narrow-0p95        0.95/4.45  1 x 0.95      20 x 20       nhv_model.44  1.0307   -0.0349  -0.3052
short-1p9          1.9/2.45   1 x 1.9       20 x 20       nhv_model.38  0.9357   -0.0335  -0.3915
short-1p9-fingers  1.9/2.45   2 x 0.95      20 x 20       nhv_model.45  1.0062   -0.0326  -0.3915
plan               10/20      1 x 10        307.28 x 20   nhv_model.15  0.9654   -0.0397  -0.2276
plan-drawn         10/20      5 x 2         307.28 x 20   nhv_model.36  1.0134   -0.0380  -0.2276
design-limit       100/20     1 x 100       3049.72 x 20  nhv_model.1   0.9654   -0.0397  -0.2276
=================  =========  ============  ============  ============  =======  =======  =========

The cell sizes are ``geometry()`` of the layout writer, except for
short-1p9-fingers, whose 0.95 um fingers need the writer's finger rule set to
0.95 um. The writer itself would draw that size as one 1.9 um finger.

Log slope
---------

The per-decade figures, in mV per decade, study (schematic) unless marked
sign-off (extracted). The study's deck is the log slope bench rendered by the
tool from a copy of the design with the variant's sizes, and for the committed
design it gives the figures of ``signoff sim signoff/pixel.toml logslope
--schematic`` within 0.05 mV at every corner (76.18, 89.61, 92.36 and
91.55 mV at tt from the sign-off command, 76.21, 89.60, 92.37 and 91.55 mV
from the study).

========================  ======  =========  ===========  ============  ========
Variant                   Corner  1-10 pA    10-100 pA    0.1-1 nA      1-10 nA
========================  ======  =========  ===========  ============  ========
committed, sign-off       tt      77.39      89.77        92.37         91.56
committed, sign-off       ss      77.43      89.80        92.41         91.57
committed, sign-off       ff      77.33      89.73        92.35         91.55
4/2.45 drawn, sign-off    tt      86.61      91.41        92.24         92.14
4/2.45 drawn, sign-off    ss      86.57      91.44        92.27         92.18
4/2.45 drawn, sign-off    ff      86.62      91.38        92.20         92.11
committed                 tt      76.21      89.60        92.37         91.55
committed                 ss      76.25      89.64        92.39         91.55
committed                 ff      76.16      89.58        92.33         91.56
longest                   tt      73.34      88.77        92.44         91.62
longest                   ss      73.44      88.80        92.48         91.63
longest                   ff      73.30      88.72        92.40         91.63
largest                   tt      85.27      90.77        91.64         91.55
largest                   ss      85.18      90.76        91.65         91.54
largest                   ff      85.36      90.78        91.64         91.55
largest-drawn             tt      83.73      91.06        92.20         92.14
largest-drawn             ss      83.66      91.09        92.25         92.16
largest-drawn             ff      83.73      91.04        92.16         92.11
wide-1p2                  tt      87.76      90.77        91.32         91.53
wide-1p2                  ss      87.80      90.78        91.35         91.56
wide-1p2                  ff      87.77      90.73        91.29         91.51
wide-1p2-drawn            tt      84.74      91.07        92.07         92.35
wide-1p2-drawn            ss      84.75      91.12        92.11         92.40
wide-1p2-drawn            ff      84.66      91.03        92.03         92.31
wide-0p8                  tt      87.18      90.05        90.68         91.02
wide-0p8                  ss      87.08      90.07        90.65         90.99
wide-0p8                  ff      87.12      90.11        90.70         91.05
wide-0p8-drawn            tt      83.33      91.34        92.58         93.02
wide-0p8-drawn            ss      83.44      91.41        92.62         93.08
wide-0p8-drawn            ff      83.30      91.28        92.52         92.97
widest                    tt      87.74      91.05        91.83         92.35
widest                    ss      87.84      91.10        91.85         92.36
widest                    ff      87.59      90.97        91.79         92.33
widest-drawn              tt      81.48      92.91        94.81         95.55
widest-drawn              ss      81.69      92.82        94.68         95.41
widest-drawn              ff      81.45      92.95        94.92         95.71
narrow-0p6                tt      81.90      93.01        94.45         91.94
narrow-0p6                ss      82.46      93.35        94.71         92.12
narrow-0p6                ff      81.47      92.69        94.25         91.80
narrow-0p95               tt      79.11      91.73        93.91         91.88
narrow-0p95               ss      79.18      91.76        93.90         91.82
narrow-0p95               ff      78.97      91.70        93.91         91.93
short-1p9                 tt      87.15      91.66        92.38         91.81
short-1p9                 ss      87.13      91.71        92.42         91.82
short-1p9                 ff      87.11      91.63        92.33         91.79
short-1p9-fingers         tt      86.48      93.00        93.99         93.41
short-1p9-fingers         ss      86.52      93.13        94.13         93.50
short-1p9-fingers         ff      86.36      92.89        93.87         93.32
plan                      tt      52.61      67.49        84.75         90.26
plan                      ss      52.64      67.48        84.75         90.24
plan                      ff      52.64      67.49        84.75         90.26
plan-drawn                tt      49.03      67.10        85.19         91.17
plan-drawn                ss      49.15      67.24        85.31         91.18
plan-drawn                ff      49.01      66.95        85.08         91.14
design-limit              tt      47.29      54.04        67.60         84.73
design-limit              ss      47.35      54.02        67.58         84.70
design-limit              ff      47.26      54.05        67.63         84.75
========================  ======  =========  ===========  ============  ========

The corners move no decade by more than 1.0 mV (the lowest decade of
narrow-0p6) and most by less than 0.3 mV. A corner shifts VTH0 through DELVTO,
which moves the node but leaves n, gamma' and the crossing, taken from Vth,
where they were.

Inside the cell the first two levers pull against each other, because a wider
device only fits at a shorter length. A longer L (longest) moves the lowest
decade down by 3 mV and leaves the top two where they were. A shorter L pushes
the crossing far below the operating points (-1.16 V at 1.2 um, -2.80 V at
0.5 um), so every decade of the wide, short variants sits in the doubled band
at 87 to 96 mV. Their best figure, 91.05 mV (wide-0p8 as one instance), comes from the low NFACTOR of the
7 to 15 um width bin (0.822). Drawn, the same device is four 2 um fingers in
``nhv_model.41`` (NFACTOR 0.905) and gives 93.08 mV. Every size wider than
2 um is worse drawn than as one instance for the same reason. The narrow bins
(``nhv_model.44``, ``nhv_model.45`` and ``nhv_model.51``) have the highest
NFACTOR of those tried (1.006 to 1.055) and the highest slopes (up to 94.7 mV).

Outside the cell the turn moves up the range as the plan found. At 100/20 um
the top decade is still 84.7 mV while the lowest is 47.3 mV, so log_slope_min
fails before log_slope_max is met, and the 50 to 70 mV window holds only the
two middle decades.

The operating point of NV (study, tt) shows the two bands directly. The model
ratio is the model's n over the local slope of ln(Vgsteff) from the formula
above. Over every variant it meets n from gm/Id within 0.05% up to 10 pA,
0.5% at 100 pA and 5% at 1 nA. At 10 nA the mobility and drain-side terms,
which the formula leaves out, matter, and the model ratio runs up to 28% over
n from gm/Id (11% for the committed NV).

=============  ======  ===========  ============  =========  ===========  =============  =======  =========
Variant        I       Vgst (V)     Vgst_c (V)    n model    n (gm/Id)    model ratio    gamma'   S (mV)
=============  ======  ===========  ============  =========  ===========  =============  =======  =========
committed      1 pA    -0.526       -0.561        0.954      1.435        1.435          0.226    69.7
committed      10 nA   -0.100       -0.559        0.969      1.864        2.064          0.233    90.0
largest        1 pA    -0.594       -0.713        0.940      1.740        1.740          0.226    84.5
largest        10 nA   -0.157       -0.711        0.953      1.878        1.946          0.229    90.9
widest         1 pA    -0.762       -2.802        0.894      1.789        1.789          0.130    90.7
widest         10 nA   -0.356       -2.801        0.904      1.809        1.809          0.128    92.6
plan           1 pA    -0.460       -0.382        0.958      1.049        1.049          0.228    50.9
plan           10 nA   -0.098       -0.381        0.971      1.859        2.066          0.238    89.4
design-limit   1 pA    -0.520       -0.383        0.957      0.986        0.986          0.228    47.8
design-limit   10 nA   -0.209       -0.381        0.967      1.864        1.889          0.237    89.7
=============  ======  ===========  ============  =========  ===========  =============  =======  =========

S is ln(10) UT n / (1 + gamma' + gds/gm) from the operating point, and the
study prints all five currents of every variant. The 12/0.5 um NV has a
smaller gamma' (0.13, because LPEB cuts the body term at short Leff), which
raises its slope. Its lower n and a DIBL term gds/gm of 0.04 pull the slope
back down, so it ends next to the others.

Other rows
----------

A size that changes kappa also changes the VGH that gives Gh = 0.1 Gv, so for
every size inside the cell the study runs the tool's own fit at tt, ss and ff,
stores VGH as ``rowsa size pixel --write`` would, and runs the 16-node ladder
with it. NH1 and NH2 are always NV's size, so the stored VGH at Gh = Gv stays
3.0000 V. The column output and settle figures are from the settle bench with
the design's 600 nA keeper and 2 x 2 um plate. All figures below are study
(schematic), least to greatest over tt, ss and ff. The limits are 0.7793 to
1.2988 and 0.3026 to 0.5044 nodes, 0.4 to 1.4 V and 2000 ns.

=================  ======  =========  ==============  ==============  ==============  ==========
Variant            kappa   VGH at     lambda r1       lambda r0p1     Column out (V)  Settle
                   at tt   0.1 (V)                                                    (ns)
=================  ======  =========  ==============  ==============  ==============  ==========
committed          0.5287  2.8873     1.066 to 1.066  0.408 to 0.409  0.662 to 1.117  220
longest            0.5303  2.8877     1.069 to 1.069  0.410 to 0.410  0.659 to 1.110  201
largest            0.5302  2.8877     1.064 to 1.065  0.408 to 0.408  0.707 to 1.171  241
largest-drawn      0.5302  2.8877     1.053 to 1.054  0.406 to 0.407  failed at tt    failed at tt
wide-1p2           0.5365  2.8890     1.040 to 1.043  0.400 to 0.402  0.759 to 1.236  never
wide-1p2-drawn     0.5365  2.8890     1.013 to 1.014  0.397 to 0.398  failed at tt    failed at tt
wide-0p8           0.5427  2.8903     0.896 to 0.903  0.362 to 0.364  failed at tt    failed at tt
wide-0p8-drawn     0.5427  2.8903     0.908 to 0.918  0.370 to 0.374  failed          failed
widest             0.5569  2.8931     0.602 to 0.617  0.279 to 0.285  0.954 to 1.490  214
widest-drawn       0.5569  2.8931     0.609 to 0.619  0.289 to 0.292  failed          failed
narrow-0p6         0.5136  2.8840     1.080 to 1.081  0.412 to 0.414  0.619 to 1.089  never
narrow-0p95        0.5176  2.8849     1.078 to 1.079  0.411 to 0.412  0.630 to 1.096  never
short-1p9          0.5251  2.8866     1.053 to 1.054  0.404 to 0.405  0.681 to 1.152  never
short-1p9-fingers  0.5251  2.8866     1.062 to 1.065  0.411 to 0.414  failed at tt    failed at tt
plan               none    none       not run         not run         0.665 to 1.065  192
=================  ======  =========  ==============  ==============  ==============  ==========

"never" means that at least one case was still outside the 1 mV band at the end
of the bench's 4 us window (4002 to 4003 ns). "failed" means that the settle
deck's drive search stopped with an ngspice error at every corner, and "failed
at tt" that it did so at tt and perhaps one more corner. The errors were
"argument out of range for log", "no such vector NAN" and "Transient op
failed, timestep too small". It failed on every folded netlist at one or more
corners, on wide-0p8 as one instance at tt, and on plan-drawn and design-limit,
whose other rows the study therefore does not give. The tool refuses to size
a design whose cell is over the pitch, so the plan's size has no ladder
figures. The sign-off of the 4/2.45 um copy ran the same bench on its extracted
two-finger netlist without an error at any corner, so the failures belong to
the study's schematic runs, which use the tool's own ngspice settings and
plain process corners rather than the sign-off's.

Every size but 12/0.5 um keeps both space constants inside their rows,
though 8/0.8 um brings lambda r1 down to about 0.90 nodes. The 12/0.5 um size
loses both ladder rows (0.60 and 0.28 nodes) and the high end of the column
output (1.490 V). Four sizes leave a 1 pA reading outside the settle band for
the whole window. The keeper current and plate were chosen for the committed
NV and were not chosen again here.

Sign-off of the 4/2.45 um pixel
-------------------------------

Of the sizes that fit the cell, 4/2.45 um drawn is the only one whose greatest
decade (92.25 mV in the study) is under the committed 92.39 mV and that may
meet every other row. Its own settle run failed at tt in the study, but the
same size as one instance settled in 241 ns with the column output at 0.707 to
1.171 V. It went through the whole sign-off on a copy.
``rowsa size pixel --write`` stored VGH 3.0000 V and 2.8877 V (kappa 0.5302 at
tt, predicted lambda 1.0390 and 0.4025), and the cell is 20 x 20 um with
90.62 um2 of 92.48 um2 of emitter exposed (22.66% fill, from the tool's own
geometry, as the fill bench does not exist yet).

====================  ==============================  ==============================
Row                   committed 2/4 um (sign-off)     4/2.45 um drawn (sign-off)
====================  ==============================  ==============================
log_slope_max         92.41 mV at ss (missed)         92.27 mV at ss (missed)
log_slope_min         77.33 mV at ff                  86.57 mV at ss
lambda_ratio_1        1.0658 to 1.0665                1.0530 to 1.0536
lambda_ratio_0p1      0.4080 to 0.4090                0.4061 to 0.4071
pitch_x, pitch_y      20 x 20 um                      20 x 20 um
settle                197.3 to 201.8 ns               201.1 to 205.7 ns
column_out_low        0.661 V at ss                   0.704 V at ss
column_out_high       1.118 V at ff                   1.176 V at ff
fpn_sigma (stretch)   11.60 mV                        11.39 mV
fill_factor           no bench (pending)              no bench (pending)
====================  ==============================  ==============================

DRC, LVS, extraction, the rebuilt check and the lock check passed on the copy.
The planted NH1 fault did not: its patch is written against the committed
``device.nh1`` lines (w = 2.0), so it no longer applies to a design file with
other sizes, and the faults check stopped with an error (the LVS and DRC faults
were caught). The copy's verdict is therefore SIGNOFF FAIL, where the committed
design gives SIGNOFF OPEN. Adopting any other size would need that patch
written again.

Result
------

The best figure of this attempt is 92.27 mV per decade (the 100 pA to 1 nA
decade at ss, extracted), from NV, NH1 and NH2 at 4/2.45 um drawn as two 2 um
fingers. It misses ``log_slope_max`` by 22.27 mV and gains 0.14 mV on the committed design.
It meets every other row that the sign-off measures (``fill_factor`` has no
bench yet), but it raises the lowest decade from 77.4 to 86.6 mV, and the
planted NH1 fault would have to be rewritten. It is not worth adopting, and
the committed design is kept. The least figure of any size is 84.75 mV at
100/20 um, schematic, which misses ``log_slope_min`` (47.26 mV), the pitch and
every row that needs the cell.

No geometry, folding or bin of this model meets ``log_slope_max``. The slope
is fixed by the doubled subthreshold factor between Vgst_c and threshold, and
VOFF, VOFFL, MINV and CIT, which place and shape that band, are the same in
every bin.

Commands
--------

From the project's root on this branch, after ``make install``:

.. code-block:: text

   .venv/bin/python studies/log_slope/geometry.py            # every variant, about 11 minutes with 2 jobs
   .venv/bin/python studies/log_slope/geometry.py --cells    # the cell scan, about 70 s
   signoff sim signoff/pixel.toml logslope --schematic --corner tt
   signoff sim signoff/pixel.toml logslope --schematic --corner ss
   signoff sim signoff/pixel.toml logslope --schematic --corner ff
   taskset -c 6,7 make signoff

The copy for the 4/2.45 um sign-off was made and run as below. The shared
folder is linked beside it so that the lock check could run, and the three
matched devices were set to w = 4.0 and l = 2.45 in the copy's
``design/pixel.toml`` before the build.

.. code-block:: text

   rsync -a --exclude .venv --exclude build --exclude .git ./ COPY/project/
   ln -s "$PWD/../shared" COPY/shared
   cd COPY/project
   taskset -c 6,7 bash -c 'make install && .venv/bin/rowsa fit --corners tt ss ff &&
       .venv/bin/rowsa size pixel --write && make committed layout signoff'

``taskset`` holds each build to two cores, because the fit runs its three
corners at once. The study prints every table and then ends with status 1,
because 16 of its settle runs failed (see "Other rows"). A failed run leaves
its rows as not run, never as met.

Every ngspice run has its own folder under ``build/runs/log_slope_geometry``,
and the runs used two jobs at most.

Not covered
-----------

VGV, the drain voltage and any change of topology are the other two attempts.
The study's ladder, settle and column figures are schematic, at plain process
corners, and only the 4/2.45 um size was extracted. The settle deck's failures
on folded schematic netlists were not chased further. The BSIM4 arithmetic in
the study covers the subthreshold terms that these bins set and leaves out
mobility and the drain-side terms, which is why it runs up to 28% over n from
gm/Id at 10 nA. No mismatch run was made beyond the sign-off's own fixed-pattern
row for the 4/2.45 um copy.
