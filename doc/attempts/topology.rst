Log slope, attempt 3: NV's body connection
==========================================

The pixel node falls by 76 to 92 mV per decade of photocurrent, and the row
``log_slope_max`` allows at most 70 mV in every decade from 1 pA to 10 nA. NV
feeds the node from AVDD with its gate on VGV, so the node's slope is
S = n_s UT ln 10, where n_s is NV's source slope factor. The drain, gate and
source of NV are fixed by their roles. Its body is the one terminal a change
of topology can move. This attempt asks whether any body connection brings
n_s under 70 / 59.5 = 1.18 in all four decades, and what in the kit's model
sets n_s near 1.55 in the first place.

The answer is no. Every variant keeps the three upper decades at 86 mV or more,
and the model analysis below shows why. The upper level of n_s is set by the
card's MINV = 0, which halves the weak-inversion exponent near threshold. A
body on a fixed voltage moves that level by under 1%, and a body on the source
raises it by half.

Where n_s comes from
--------------------

With the body held at a fixed voltage, a step of the source changes VGS, VBS
and VDS together, so dI/dVS = gm + gmbs + gds and

  n_s = I / ((gm + gmbs + gds) UT) = n_g / (1 + gamma' + eta)

with the gate slope factor n_g = I / (gm UT), the body ratio gamma' = gmbs/gm
and the drain ratio eta = gds/gm. With the body on the source, gmbs drops out
and n_s = n_g / (1 + eta). In a long-channel device n_g = 1 + gamma', so a
fixed body gives n_s = 1 (59.5 mV per decade) and a body on the source gives
n_s = n_g. The table gives these factors at NV's operating point in the log
slope bench's own circuit, read from the BSIM4 instance after each operating
point (schematic, tt).

====  =======  ========  ===========  =======  =====  =======  =====  =====  ======
Body  Current  Node (V)  VGS-Vth (V)  VSB (V)  n_g    gamma'   eta    n_s    S (mV)
====  =======  ========  ===========  =======  =====  =======  =====  =====  ======
AGND  1 pA     2.1128    -0.526       2.113    1.435  0.226    0.001  1.170  69.7
AGND  10 pA    2.0366    -0.434       2.037    1.787  0.231    0.001  1.450  86.4
AGND  100 pA   1.9470    -0.325       1.947    1.904  0.232    0.001  1.543  91.9
AGND  1 nA     1.8546    -0.212       1.855    1.916  0.233    0.001  1.553  92.5
AGND  10 nA    1.7631    -0.100       1.763    1.864  0.233    0.001  1.511  90.0
NODE  1 pA     2.7835    -0.586       0        1.355  (0.502)  0.002  1.353  80.6
NODE  10 pA    2.6963    -0.499       0        1.704  (0.506)  0.002  1.701  101.3
NODE  100 pA   2.5811    -0.384       0        2.146  (0.510)  0.002  2.142  127.6
NODE  1 nA     2.4486    -0.251       0        2.266  (0.490)  0.002  2.262  134.7
NODE  10 nA    2.3157    -0.118       0        2.178  (0.463)  0.002  2.174  129.5
====  =======  ========  ===========  =======  =====  =======  =====  =====  ======

With the body on NODE the figure in brackets is gmbs/gm, which does not act.
S here is the local slope n_s UT ln 10, and the bench's decades are averages
of it. NV at 2 / 4 um uses the bin ``nhv_model.38`` of the combined library,
which covers L from 2 to 4 um and W from 1 to 3 um. At tt its Leff is 3.847 um
and its Weff 1.957 um. The card sets the weak-inversion factor through

  n = 1 + (NFACTOR Cdep + CDSC terms + CIT) / Coxe

CDSC, CDSCB and CDSCD are zero. NFACTOR bins to 0.956 at NV's size, and CIT is
negative (-8e-4 F/m2), so CIT/Coxe = -0.269 takes away more than
NFACTOR Cdep/Coxe adds at a 1.86 V source-body voltage (0.233), and n = 0.965.
The threshold's body slope from K1 = 0.883 and the binned K2 = -0.036 is
gamma' = K1 / (2 sqrt(phi + VSB)) + K2 = 0.236. Deep in weak inversion that
gives n_s = n / (1 + gamma') = 0.78, or 46.5 mV per decade, which is below the
59.5 mV of a long-channel device and comes from this card's n being less than
1 + gamma'.

The upper level comes from BSIM4's effective gate drive, whose numerator is
n UT ln(1 + exp(m* Vgst / (n UT))) and whose denominator is
m* + n (Coxe / Cdep0) exp((voff' - (1 - m*) Vgst) / (n UT)), with
Vgst = VGS - Vth and m* = 0.5 + atan(MINV) / pi. The card has MINV = 0, so
m* = 0.5. Far below threshold the exponential in the denominator dominates
and the current follows exp(Vgst / (n UT)). Nearer threshold m* dominates and
the current follows exp(m* Vgst / (n UT)), so the gate slope factor doubles to
n / m* = 2n and n_s to 2n / (1 + gamma') = 1.56. The change falls where the two
terms of the denominator are equal:

  Vgst = (voff' + n UT ln(n Coxe / (m* Cdep0))) / (1 - m*)

With voff' = VOFF + VOFFL / Leff = -0.206 - 0.111 = -0.317 V, that is
-0.56 V below threshold. The pixel's 1 pA point sits at -0.53 V and its 10 nA
point at -0.10 V, so the three upper decades lie on the upper level and the
lowest decade straddles the step. A source sweep of a lone NV (gate at VGV,
drain at AVDD, tt) shows both levels and the step.

=============  ======================  ======  =====  =======================  ======  ======
Current (A)    Body on AGND: Vgst (V)  n_s     mV     Body on source: Vgst     n_s     mV
=============  ======================  ======  =====  =======================  ======  ======
1e-17          -0.835                  0.776   46.2   -0.941                   1.140   67.9
1e-15          -0.723                  0.791   47.2   -0.804                   1.155   68.8
1e-13          -0.603                  0.917   54.5   -0.664                   1.213   72.3
1e-12          -0.529                  1.158   69.1   -0.588                   1.346   80.3
1e-11          -0.434                  1.449   86.3   -0.499                   1.699   101.1
1e-10          -0.325                  1.543   91.9   -0.384                   2.142   127.6
1e-09          -0.212                  1.552   92.5   -0.251                   2.261   134.7
1e-08          -0.100                  1.510   90.0   -0.118                   2.174   129.4
=============  ======================  ======  =====  =======================  ======  ======

The hand figures from the card predict 0.780 and 1.559 for the two levels with
the body on AGND and 1.153 and 2.306 with the body on the source, against
0.773 to 1.552 and 1.140 to 2.261 in the sweep. The step is predicted at
Vgst = -0.561 V and -0.535 V, and the sweep passes halfway between the levels
at -0.526 V (1.1 pA) and -0.493 V (11 pA). The DIBL term is ETA0 scaled by
0.5 / (cosh(DSUB Leff / lt0) - 1), which is about 3e-18 at this length, so
the measured eta of 0.001 is channel-length modulation and the drain voltage
cannot move n_s. At ss and ff every figure of both tables moves by under
0.003 in n_s and 2 mV in Vgst, because the process corners only shift NV's
threshold by 20 mV and its length by nanometres, which slides the bench
currents along the same curve.

What was tried
--------------

**Body on NODE.** In silicon this puts NV in an isolated p-well over a deep
n-well, with the p-well tied to the node. The hand analysis predicted it would
be worse. gamma' no longer divides n_g, and at VSB = 0 the depletion
capacitance is larger, so n rises to 1.153 and the upper level to 2n = 2.31
(137 mV). The step moves only from 0.56 to 0.535 V below threshold. It was
run to check that analysis and because the plan names it.

**Body on its own rail (VBN).** The same pocket with the p-well on a new global
bias. By the card, both n and gamma' follow Cdep, so the upper level
2n / (1 + gamma') moves by under 1% over 0.7 to 2.7 V of source-body voltage
(1.556 at -1.0 V, 1.561 at AGND, 1.572 at 1.5 V, hand figures at each 1 nA
point). A higher rail lowers the source-body voltage, which raises n and the
current at threshold, so 1 pA sits deeper under threshold and closer to the
step (Vgst = -0.548 V at a 1.5 V rail against -0.526 V on AGND). The lowest
decade was therefore expected to fall. Rails at -1.0, 0.5, 1.0 and 1.5 V were
run. The -1.0 V rail needs a negative supply that the chip does not have and
was run for the trend only. The rail stays at least 0.4 V under the node at
every current, so the source junction is never forward biased.

**Light drawn from BASE.** This is not a topology. It measures the committed
pixel with the light where the detector takes it, which is the slope per
decade of light rather than per decade of node current.

Figures
-------

Every figure below is from schematic runs of ``studies/log_slope/topology.py``
(gmin 1e-15, 27 C), except the extracted row, which is
``signoff sim signoff/pixel.toml logslope --corner X`` on the netlist of
``signoff extract signoff/pixel.toml``. The full tables, including the
operating points at ss and ff, are in ``studies/log_slope/topology.md``.

==========================  ======  ======  ========  =======  ======
Variant                     Corner  1p-10p  10p-100p  100p-1n  1n-10n
==========================  ======  ======  ========  =======  ======
committed, extracted        tt      77.39   89.77     92.37    91.56
committed, extracted        ss      77.43   89.80     92.41    91.57
committed, extracted        ff      77.33   89.73     92.35    91.55
committed (body on AGND)    tt      76.21   89.60     92.37    91.55
committed (body on AGND)    ss      76.25   89.64     92.39    91.55
committed (body on AGND)    ff      76.16   89.58     92.33    91.56
body on NODE                tt      87.20   115.19    132.49   132.90
body on NODE                ss      87.25   115.39    132.59   132.91
body on NODE                ff      86.97   115.00    132.39   132.90
rail at -1.0 V              tt      78.90   90.43     92.44    91.58
rail at -1.0 V              ss      78.92   90.47     92.48    91.57
rail at -1.0 V              ff      78.82   90.39     92.42    91.58
rail at 0.5 V               tt      74.35   88.89     92.24    91.50
rail at 0.5 V               ss      74.34   88.92     92.27    91.50
rail at 0.5 V               ff      74.32   88.87     92.21    91.51
rail at 1.0 V               tt      71.97   87.80     92.00    91.41
rail at 1.0 V               ss      71.93   87.81     92.03    91.41
rail at 1.0 V               ff      71.94   87.80     91.98    91.41
rail at 1.5 V               tt      68.95   86.08     91.53    91.22
rail at 1.5 V               ss      68.93   86.05     91.55    91.21
rail at 1.5 V               ff      69.02   86.10     91.52    91.22
==========================  ======  ======  ========  =======  ======

All figures are in mV per decade. No variant holds any of the three upper
decades under 70 mV. The rail lowers the bottom decade as expected, down to
68.9 mV at 1.5 V. It lowers the second decade by up to 3.5 mV and the top two
by less than 1 mV.

The light from BASE was drawn in 20 steps a decade, and the table gives the
node's drop per decade of NV current and per decade of base photocurrent
between the same points (committed pixel, schematic).

======  ========  ===================  ===================  ==================
Corner  Decade    mV per decade of     Decades of base      mV per decade of
                  NV current           photocurrent         light
======  ========  ===================  ===================  ==================
tt      1p-10p    78.39                0.895                87.62
tt      10p-100p  89.89                0.778                115.56
tt      100p-1n   92.39                0.745                123.98
tt      1n-10n    91.55                0.778                117.66
ss      100p-1n   92.42                0.732                126.17
ff      100p-1n   92.36                0.758                121.88
======  ========  ===================  ===================  ==================

Four decades of node current take only 3.2 decades of light, because the
detector's gain grows from 0.24 at 1 pA to 7.3 at 10 nA (the gains that
``rowsa fit`` stores for tt). So per decade of
light the pixel gives 87 to 126 mV, worse again than per decade of node
current. The first decade differs from the sink bench by 2 mV because the
sink bench steps its sink, while this table steps NV's own current. At a 1 pA
sink NV carries 1.09 pA (tt), the rest being the emitters' leakage, so the
bench's first decade spans only 0.97 of a decade of NV current.

Other rows
----------

=================  =============  ============  ==============  ==============  ===========  ========
Variant            Worst decade   lambda at     lambda at       Column out      Pitch x, y   Fill (%)
                   (mV)           Gh = Gv       Gh = 0.1 Gv     (V)             (um)
=================  =============  ============  ==============  ==============  ===========  ========
committed          92.39 (ss)     1.066         0.408 to 0.409  0.662 to 1.117  20.0, 20.0   22.7
body on NODE       132.91 (ss)    uncoupled     uncoupled       1.117 to 1.688  20.0, 23.7   19.1
rail at -1.0 V     92.48 (ss)     13.6 to 13.9  3.00 to 3.05    0.518 to 0.973  20.0, 23.7   19.1
rail at 0.5 V      92.27 (ss)     0.384 to      uncoupled       0.744 to 1.197  20.0, 23.7   19.1
                                  0.386
rail at 1.0 V      92.03 (ss)     uncoupled     uncoupled       0.833 to 1.285  20.0, 23.7   19.1
rail at 1.5 V      91.55 (ss)     uncoupled     uncoupled       0.932 to 1.380  20.0, 23.7   19.1
=================  =============  ============  ==============  ==============  ===========  ========

The space constants are from the sign-off's ladder bench at the stored VGH,
with the rises at nodes 6 to 10 printed as well. A ladder counts as uncoupled
when a neighbour of the impulse node rises by less than 1e-4 of the impulse
node's rise. Its printed lambda is then a ratio of solver noise. Moving NV's
body moves the node. With the body on NODE the node sits 0.6 V higher, NH1 and
NH2 sit 0.6 V further under threshold at the stored VGH, and Gh collapses. To bring Gh back to Gv,
VGH would have to rise by about that 0.6 V, above AVDD. The -1.0 V rail lowers
the node, and the neighbours then couple far too strongly. The column output
comes from operating points of one selected pixel with the keeper at 600 nA and
a 2 uA column sink at 1 pA and 10 nA. The body on NODE lifts it to 1.688 V at
1 pA, ff, over the 1.4 V limit.

The pitch and fill columns of the pocket variants are an estimate from the
kit's deep n-well rules, because the layout writer cannot draw a deep n-well.
The detector's n-well spans the cell's full width above the transistor rows,
so the pocket's keep-out can only be taken from the height.

======================================  =====================================
Rule                                    Effect on NV's pocket
======================================  =====================================
nwell.5a, ring 0.4 um outside and       ring of 1.43 um around the deep
1.03 um inside the deep n-well          n-well, 8.34 x 5.54 um (46.2 um2)
diff/tap.9, 0.34 um N diffusion to      NV and NH2 no longer share a gap of
n-well                                  0.6 um, so NV moves 1.71 um east
diff/tap.11, 0.13 um P tap to n-well    body tap butted on NV's source
dnwell.2, 3.0 um width                  deep n-well 7.54 x 4.74 um, held
dnwell.3, 6.3 um between deep n-wells   12.46 um to the next cell's pocket
nwell.7, 4.5 um from deep n-well to     detector's n-well moves up 4.30 um,
an n-well it does not surround          cell 20.00 x 23.71 um
======================================  =====================================

The 20 um pitch cannot hold the pocket. The cell grows to 23.71 um
(``pitch_y`` misses 20 um), and the fill factor falls from 22.7% to 19.1%
(the row asks for 20%). Dropping an emitter row to keep the pitch would leave
four emitters and about 11% fill, and seven emitters would still leave 79.3
of the 80 um2 that 20% of 400 um2 needs. The rail variants also need a VBN
line in met1 and met2, which the estimate does not count.

Result
------

The best figure of the attempt is 91.55 mV per decade (ss, 100 pA to 1 nA,
schematic), with NV's body on its own rail at 1.5 V, which is 0.84 mV under
the committed schematic's 92.39 mV. That variant misses ``pitch_y``,
``fill_factor``, ``lambda_ratio_1`` and ``lambda_ratio_0p1`` as well as
``log_slope_max``, so it was not run through the whole sign-off, and no
variant was extracted. No body connection holds the row. Because the upper
level of n_s is n / m* = 2n over 1 + gamma', no change of topology can get
under 70 mV while 10 nA lies above the step at about 0.56 V under threshold.
For NV at 2 / 4 um that step lies near 1 pA at every corner, about four
decades below the top of the range.

We first put the kit's p-well to deep n-well diode
(``sky130_fd_pr__model__parasitic__diode_pw2dn``, 14.7 um2) on the node in the
body-on-NODE variant. The operating point then carried 280 nA from AVDD into
the node with no path out of it (a dark current of 280455 pA at tt), while the
diode's own junction current was 1.4 fA. The likely cause is the card's
900e-12 ohm series resistance, across which the solver's rounding becomes a
current. We did not trace it further and left the diode out, so every pocket
figure is for the bulk connection alone. A lone run of the same diode leaks
1.2 fA at 1 V, mostly gmin.

Not run: the variants after extraction, a VGH or VGV sized for each variant,
other sizes of NV (the first attempt) and other bias points (the second),
and temperatures other than 27 C.

Runs
----

The study renders the log slope and ladder benches with the tool's own
templates from ``design/pixel.toml``, puts ``.lib`` of the combined library in
front, and changes only the XNV card of the pixel netlist. It adds three decks
of its own: the operating-point probe (the log slope bench's circuit and
method, with NV's instance parameters printed), the column output deck, and the
base-light deck. Every ngspice run has its own folder under
``build/runs/log_slope_topology/`` and one thread, and two run at a time. The
study's decks give the sign-off's figures for the committed design. Its log
slope figures are within 0.05 mV of ``signoff sim`` on the schematic (tt
76.18, 89.61, 92.36, 91.55 mV), its lambda within 0.0002 and its column output
within 1 mV (0.6617 V at ss and 1.1179 V at ff from the settle bench).

::

  make install
  .venv/bin/python studies/log_slope/topology.py > studies/log_slope/topology.md
  signoff sim signoff/pixel.toml logslope --schematic --corner tt   # and ss, ff
  signoff sim signoff/pixel.toml ladder --schematic --corner tt     # and ss, ff
  signoff sim signoff/pixel.toml settle --schematic --corner tt     # and ss, ff
  make layout && signoff extract signoff/pixel.toml
  signoff sim signoff/pixel.toml logslope --corner tt               # and ss, ff, extracted
  .venv/bin/python -m pytest -q tests/test_topology_study.py

The study takes about 3.5 minutes with two ngspice jobs. ``--variants`` and
``--corners`` pick a subset, and the committed variant always runs because the
model analysis reads its operating points.
