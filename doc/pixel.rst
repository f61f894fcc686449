The retina pixel
================

The pixel turns light into a node voltage that falls by a fixed amount per
decade of photocurrent, and couples that node to its west and north neighbours
so that an array of pixels computes a spatially smoothed image. Eight vertical
PNP emitters in one floating n-well form the phototransistor. NV feeds the node
from AVDD in weak inversion, which sets the log encoding. NH1 and NH2 are the
diffusive couplings. NSF and NSEL are the source follower and row select onto
the column line. The keeper NK holds OUTBUF near its selected level while the
row is off, and the MIM capacitor CN adds to the node, so that selecting a dim
pixel does not kick its node out of the settling band.

Sizes and biases
----------------

Every size and bias is written in ``design/pixel.toml`` and nowhere else.

=========  ==============  ==========  =====================================
Device     Type            W / L (um)  Connection (drain, gate, source)
=========  ==============  ==========  =====================================
NV         nfet_g5v0d10v5  2 / 4       AVDD, VGV, NODE
NH1        nfet_g5v0d10v5  1.5 / 3     NODE, VGH, WEST
NH2        nfet_g5v0d10v5  1.5 / 3     NORTH, VGH, NODE
NSF        nfet_g5v0d10v5  1 / 0.5     AVDD, NODE, OUTBUF
NSEL       nfet_g5v0d10v5  1 / 0.5     OUTBUF, SEL, OUT
NK         nfet_g5v0d10v5  0.42 / 4    OUTBUF, VKEEP, AGND
CN         cap_mim_m3_2    4.5 x 4.5   top plate NODE, bottom plate AGND
QPD        pnp W3p40L3p40  eight       emitter NODE, base BASE, collector AGND
=========  ==============  ==========  =====================================

VGV is 3.0 V at AVDD = 3.3 V. With a 2 uA column bias and the 400 nA keeper it
keeps the column output between 0.666 V (10 nA, ss) and 1.123 V (1 pA, ff) on
the extracted pixel, inside the sense amplifier's 0.4 to 1.4 V input range
(the settle bench in ``make signoff`` at commit 3c1930f, see "Column
readout"). VKEEP comes from a diode-connected replica of NK fed with
``bias.keeper_na``, which is a bench element until the bias generator exists.

The keeper current (400 nA) and the plate (4.5 x 4.5 um) are the choice of the
keeper study. At that point each pixel draws 1.32 uW from AVDD with its row
off, and the node's time constant at 1 pA is 3.66 ms at ss, the slowest
corner. "Column readout" gives the rule and the figures behind it.

VGH has two stored values, one for each space constant of the specification:
3.0000 V for Gh = Gv and 2.8873 V for Gh = 0.1 Gv. ``rowsa size pixel --write``
works them out once from NV's fitted kappa at tt, taking NH and NV at the same
W/L ratio, and writes them into the design file (``bias.vgh_r1`` and
``bias.vgh_r0p1``). With the shorter NH1 and NH2 the real Gh/Gv at these biases
is not 1 and 0.1 (see "Space constant"). Benches only read them. A bench that
derived VGH from the sizes would bias a ten times wider NH1 back to Gh = Gv,
and the planted NH1 fault would pass. The log slope bench ties both neighbours
to the pixel's own node, so its VGH (the Gh = Gv value) carries no current.

Ports
-----

=====  =====  ============================================================
Port   Order  Use
=====  =====  ============================================================
NODE   1      network node, met1 to the east and met2 to the south
WEST   2      node of the west neighbour, met1
NORTH  3      node of the north neighbour, met2
SEL    4      row select, met1
OUT    5      column line, met2
VGV    6      NV gate bias, met1 and met2
VGH    7      NH1 and NH2 gate bias, met1 and met2
VKEEP  8      NK gate bias, met1 and met2
AVDD   9      3.3 V supply, met1 and met2
AGND   10     substrate, PNP collector and nfet bulk, met1 and met2
BASE   11     the floating PNP base, brought out for benches only
=====  =====  ============================================================

BASE is left open in the pixel array. It is a port so that a testbench can
draw the photocurrent from the base, as light does, instead of sinking it at
the node. The base tap ring in the layout connects to this port and nothing
else.

Layout
------

The cell is 20 x 20 um, and the detector fills its top half (the n-well spans
y = 8.915 to 18.535 um in the drawing that ``rowsa layout pixel`` makes from
``design/pixel.toml``). It holds two rows of four 3.40 um emitters, 1.1 um apart,
each under its own ``pnp`` marker, in one n-well ringed by an N tap that is
contacted along its top and bottom edges. Each emitter is contacted by one li
strip on the edge that faces the gap between the two rows, and the strips join
in that gap and reach the node on met2. The matched row below holds NH1 and
NH2, which share the node diffusion and have 3 um gates, and NV with its
4 um gate, all with the same orientation and source side. The follower row at
the bottom holds NSEL, the keeper NK and NSF in that order, so NK's gate
stands between the gates of NSEL and NSF. VKEEP runs just above the row in
met1 and on its own met2 track between the third and fourth emitter columns.

SEL runs under the follower row, between the pixel's own P tap with the AGND
rail and an AGND guard line, and NSEL's gate is contacted from below. We keep
SEL away from NODE because its 3.3 V rise at selection pushes charge into the
node, and at 1 pA the node takes milliseconds to give it back. With SEL under
the row, NSF's gate reaches the NODE line without crossing SEL, and the guard
line takes the field lines from SEL's top edge that would otherwise end on
NSF's gate. NODE still has to cross SEL on its way to the south edge. It does
so in met3, over an AGND met2 shield that is tied to the rail, with AGND met3
on both sides of the hop, and it is back in met2 at the edge. The table gives
the sum of the coupling capacitors between NODE and SEL, and between NODE and
AGND, in the netlist of ``signoff extract signoff/pixel.toml``. The MIM itself
is not counted in the NODE to AGND figure.

========================================  ==============  ===============
Drawing                                   NODE-SEL (fF)   NODE-AGND (fF)
========================================  ==============  ===============
First drawing, SEL above the row          0.159           2.24
No plate                                  0.0032          2.53
2 x 2 um plate                            0.0108          3.73
7 x 7 um plate                            0.0089          4.22
15.89 x 9.215 um plate                    0.0089          4.74
2 x 2 um plate, OUT shield                0.0108          3.94
4.5 x 4.5 um plate, OUT shield (design)   0.0108          4.15
========================================  ==============  ===============

The first five rows were drawn before OUT's AGND shield (below), which adds
0.21 fF to NODE-AGND and nothing to NODE-SEL. The design's row is from the
extracted pixel of ``make signoff`` at commit 5aeee4d, with NH1 and NH2 still
at 2/4 um. The extracted pixel of ``make signoff`` at commit 3c1930f, with the
shorter NH1 and NH2, sums to 0.0108 fF NODE-SEL, 4.20 fF NODE-AGND,
0.0065 fF NODE-OUT and 0.0388 fF OUT-WEST. The tables below keep the 5aeee4d
figures, because the earlier drawings were compared with them.

SEL rises by 3.3 V, so each 0.01 fF between SEL and NODE puts 0.033 fC into the
node. With the design's plate the node is 104.7 to 126.8 fF at 1 pA over the
corners, and the 0.0108 fF of the design moves it by 0.28 to 0.34 mV. The first
drawing's 0.159 fF would have moved it by 4.1 to 5.0 mV, against the 1 mV
settling band. Extracting the drawing again with the pieces of NODE cut apart
shows where the remaining NODE-SEL coupling comes from. Without a plate, NSF's
gate past the guard line gives 0.0012 fF, the rest of the NODE net 0.0020 fF
and the hop nothing measurable. With a 7 x 7 um plate, the top plate with its
met5 adds 0.0033 fF and the NODE met4 under the node contact 0.0018 fF.

OUT's met2 track runs down the corridor west of the first emitter column, at
x = 0.82 to 1.08 um, 0.47 um from the two west emitters, whose P diffusion is
NODE. When no row has been selected for a while, the column bias pulls OUT to
0 V, and selecting a 1 pA pixel swings it by about 1 V, which that coupling
puts into the node. An AGND met2 strip now fills the corridor between OUT and
the emitters (x = 1.22 to 1.40 um, m2.2's 0.14 um from OUT, the width of the
corridor). It runs from a via on the AGND rail up to half a met2 space under
the top edge, and the AGND track stands on OUT's other side. The table gives
the couplings in the netlist of ``signoff extract signoff/pixel.toml`` at
commits 8cd4a9b and 995f1d5, just before and with the shield, both with the
2 x 2 um plate of the time, and in the extracted pixel of ``make signoff`` at
commit 5aeee4d, the design with its 4.5 x 4.5 um plate.

==============  ==========  ==========  ======
Coupling (fF)   Unshielded  OUT shield  Design
==============  ==========  ==========  ======
NODE-OUT        0.1706      0.0066      0.0066
NODE-SEL        0.0108      0.0108      0.0108
NODE-AGND       3.73        3.94        4.15
OUT-AGND        2.20        4.25        4.25
OUT-WEST        0.0430      0.0430      0.0430
==============  ==========  ==========  ======

NODE-OUT was four pieces of 0.0426 fF, sixteen times NODE-SEL, and is now four
of 0.00165 fF. Cutting OUT's track short showed that 0.15 fF of it came from
the detector's height (the two west emitters), and most of what is left comes
from where the NODE line starts, 0.115 um east of OUT, at y = 4.4 to 4.7 um.
OUT's 4 fF to AGND is nothing beside the 1 pF column. The strip ends 0.15 um
short of the emitters, so the fill is unchanged, but it needs the corridor:
the writer now refuses a pitch under 19.92 um, where the strip's 0.14 um no
longer fits, and its error names the pitch. OUT-WEST is the coupling of this
column to the west neighbour's node, which the array's figures count (see
"Array").

When the shield went in, the settle bench had no idle-column case yet and the
design had the 2 x 2 um plate at 600 nA. ``signoff run signoff/pixel.toml
--only spec`` at commits 8cd4a9b and 995f1d5 showed the shield moving the 1 pA
pixel read after a 10 nA row at 2 us from +0.34, +0.31 and +0.50 mV to -0.21,
-0.19 and -0.10 mV (tt, ss, ff), and the latest case, 10 nA after 1 pA, from
199.5, 201.8 and 197.3 ns to 204.4, 206.7 and 202.3 ns. The other cases moved
by under 0.05 mV. The settle figures of the committed design are under
"Column readout".

When ``[capacitor]`` in the design file gives a plate, the node capacitor CN is
drawn as the second MIM (``sky130_fd_pr__cap_mim_m3_2``) over the transistor
rows, below the emitters and clear of all of them. Its met4 bottom plate is on
AGND and reaches the AGND track through a met4 strap. The top plate is
contacted at its east end and taken in met5 to a NODE contact near the east
edge, which drops to the NODE line. The plate sits next to that contact and is
centred on the NODE line where it can be. The design file's w runs along x and
l along y, which is how Magic extracts the plate, so the netlist and the layout
agree in LVS. No first-MIM shape (``capm``) is drawn, because its rule capm.10
is checked by neither deck that ``signoff`` runs.

At the sizes in ``design/pixel.toml`` a plate fits up to w = 15.89 um and
l = 9.215 um (146.4 um2). The emitters bound l, and w is bounded by the 1.34 um
that cap2m.11 asks between the plate and the NODE met4 under the contact. A
plate past either side is refused with one error naming ``capacitor.w`` or
``capacitor.l``, so a 10 x 10 um plate does not fit, while the same 100 um2 as
10.855 x 9.215 um does. Each plate below was drawn with ``make netlists
layout`` and checked with ``signoff run signoff/pixel.toml --only drc,lvs``.
The design's 4.5 x 4.5 um plate is checked in every ``make signoff``, and it
was clean at commit 3c1930f.

================  ===========  ==================
Plate w x l (um)  Area (um2)   DRC and LVS
================  ===========  ==================
2 x 2             4            clean
3 x 3             9            clean
4.5 x 4.5         20.25        clean (design)
5 x 5             25           clean
7 x 7             49           clean
7.075 x 7.075     50.06        clean
8.66 x 8.66       75.00        clean
10.855 x 9.215    100.03       clean
15.89 x 9.215     146.43       clean
10 x 10           100          refused (l)
================  ===========  ==================

Horizontal nets run in met1 and vertical nets in met2, and every met2 track
passes through a gap between emitter columns. Devices wider than 2 um in the
matched row or 1 um in the follower row are folded into fingers. Where the
fingers of neighbouring devices differ in width, the diffusion is broken
between them so that no gate edge has a jog. A design file that asks for
devices too large for 20 um gets a wider or taller cell, which the pitch rows
then report.

The writer, ``rowsa/layout/pixel/``, has a module for each part of the cell:
``detector.py`` (emitters, n-well and base tap ring), ``matched_row.py`` (NH1,
NH2 and NV), ``follower_row.py`` (NSEL, NK and NSF), ``capacitor.py`` (the MIM)
and ``tracks.py`` (the met1 lines, the met2 tracks, the NODE hop over SEL and
the port labels). ``cell.py`` stacks the lines and rows bottom up and draws the
parts in order. ``rules.py`` gives every length either as a kit rule, named as
in the SkyWater periphery rules (``licon.1``, ``hvdifftap.15a``, ``via2.1a + 2 x
via2.4``), or as a drawing choice of ours with its reason. The shapes, contacts
and folded device strips themselves are drawn by ``rowsa/layout/devices.py``,
which is not special to the pixel.

The fill factor can be read from the drawing without Magic.
``geometry(design, pitch_um)`` in ``rowsa/layout/pixel/fill.py`` draws the cell at
the given pitch, takes each P diffusion under a ``pnp`` marker, and subtracts
the union of every shape drawn over it (contacts, li, mcon, vias, metals and
poly). The fill is the exposed area over the area of the cell as drawn, which
is more than the pitch squared when the devices do not fit. At the sizes in
``design/pixel.toml``:

=====================  ===========  ===========
Figure                 20 um pitch  24 um pitch
=====================  ===========  ===========
Cell (um)              20 x 20      24 x 24
Emitters               8            8
Drawn emitter (um2)    92.48        92.48
Exposed emitter (um2)  90.62        90.62
Fill factor            22.66%       15.73%
=====================  ===========  ===========

Only the li strip over the contact covers an emitter, 1.01 um wide and
reaching 0.23 um in from the edge, so each emitter keeps 11.33 of its
11.56 um2. The writer refuses a pitch under 19.37 um, where the four emitter
columns no longer fit, and its error gives both figures. From 19.37 to 19.91 um
the emitters fit but OUT's AGND shield does not, which is refused too.

The row ``fill_factor`` is judged on the GDS that Magic writes, not on the
drawing. ``rowsa fill build/gds/pixel.gds`` runs a KLayout script in the
``klayout`` binary (CI has the binary, while KLayout's Python module is not in
the project's ``.venv``). The script takes the P diffusion (diff 65/20 with
psdm 94/20) inside the ``pnp`` markers (82/44) as the emitters. It merges poly,
licon, li1, mcon, every metal and via, rdl and both MIM layers into one region,
takes that region away once, and divides what is left by the area of the
cell's bounding box. A shape that only touches an emitter's edge takes nothing
away. Pin and label purposes (68/16 and 68/5, for example) are left out,
because Magic writes them only on the metal they mark. Wells, implants, the
thick-oxide and high-voltage tip layers, npc and the marker let light through.
Any other layer found over an emitter stops the command with one line, so a
layer we have not classified can't change the figure unnoticed. The command
also stops with exit status 2 and no figure on a missing file, a file that is
not GDS, a missing cell, several top cells without ``--cell``, no marker, a
marker with no P diffusion in it, and no ``klayout``.

On the GDS of the committed design, drawn by ``make signoff`` at commit
3c1930f, ``.venv/bin/rowsa fill build/gds/pixel.gds`` gives the same figures
as ``geometry()`` to the fourth decimal (as it did at commit 5aeee4d, before
NH1 and NH2 were shortened):

======================  ========
Figure                  GDS
======================  ========
``emitters``            8
``emitter_um2``         92.4800
``exposed_um2``         90.6216
``cell_um2``            400.0000
``fill_pct``            22.6554
======================  ========

The ``fill`` bench in ``signoff/pixel.toml`` runs the same command from the
project's root on ``build/gds/pixel.gds``, which ``make layout`` writes before
``signoff run``. It passes ``--netlist`` with the extracted netlist that
``signoff`` hands the bench, and the command stops unless the pixel's
subcircuit there holds one PNP for each emitter it measured. The bench runs
once for each corner and prints the same at all three. In the whole ``make
signoff`` run at commit 3c1930f, ``fill_factor`` read 22.6554% against
its floor of 20%, and the row is met. The tests hold the script to a hand
calculation on a 10 x 10 um cell with one emitter, a contact strip, poly half
on the strip and met1 half over the emitter (8.195%), and to 0 under a strip
that covers the whole emitter.

Space constant
--------------

On the discrete ladder each node's response falls by r per node, with
r + 1/r = 2 + Gv/Gh, so lambda/L = -1/ln r. That is 1.0390 nodes at Gh = Gv
and 0.40357 nodes at exactly Gh = 0.1 Gv, which the specification's limits
give as 0.4035. The assignment's continuum figure, lambda/L = sqrt(Gh/Gv)
(problem 1a), gives 1 and 0.316, and the tool prints it beside its own for
comparison only.

In the ladder, NV acts on its node as its source conductance Gv, and NH1 as
its conductance at Vds = 0 (Gh), because neighbouring nodes sit at the same
voltage under uniform light. The stored VGH values come from the simple
weak-inversion law. With NH and NV at the same W/L ratio each device has the
conductance G = I0 (W/L) exp(kappa Vg / UT) at a given source voltage, so
Gh/Gv = exp(kappa (VGH - VGV) / UT) with NV's fitted kappa. VGH for
Gh = 0.1 Gv was sized this way from the tt fit (-112.65 mV from VGV) and
stored to 0.1 mV (2.8873 V).

On the kit's model the ratio is not set by VGH - VGV alone. Each device's
local kappa depends on its own current, and NH1 at 3 um does not track NV at
4 um exactly, so Gh/Gv moves with the light. The tool therefore predicts
Gh/Gv and lambda/L at each light level from conductances measured in the fit
(below). At the stored biases it predicts Gh/Gv of 1.27, 1.20 and 1.06 at
1 pA, 100 pA and 10 nA for the "Gh = Gv" bias, and 0.073, 0.124 and 0.116 for
the "Gh = 0.1 Gv" bias (tt). Every space-constant row is met at these biases
(see "The ladder"). Sizing VGH from the per-light conductances, so that the
two biases give Gh/Gv of 1 and 0.1 where the rows ask, is an open point and
not done yet.

The fit
~~~~~~~

``rowsa fit`` sweeps one nfet_g5v0d10v5 at NV's 2/4 um in ngspice at each
corner, with its drain at AVDD and its bulk at AGND. A source sweep at
VGV = 3.0 V gives the source slope factor n_s of each decade and the source
voltage at which NV carries the ladder's 100 pA background. A gate sweep at
that source gives kappa and I0 by a straight-line fit of ln(I) over 10 pA to
1 nA, which is the decade either side of the operating point. The same sweep,
run up to 5 V, gives the specific current as the current at which the local
kappa has fallen to 2/(1 + sqrt 5) of the fitted one. That is its value at an
inversion coefficient of 1 in the EKV interpolation. The fit stops with one
line, and writes nothing, if ln(I) misses its line by more than 0.05 in the
window, if the window reaches above 0.1 of the specific current, if a decade's
source voltage misses a straight line by more than 2 mV, or if a sweep does
not reach the currents it needs.

The committed ``design/fit.toml`` holds these figures (written by ``make
committed``, last at commit 2030c6c for NH1 and NH2 at 1.5/3 um):

======  ==========  ======  ========  ===========  ============================
Corner  Source (V)  kappa   Misfit    Specific     n_s, 1 pA to 10 nA by decade
======  ==========  ======  ========  ===========  ============================
tt      1.9468      0.5287  0.025     556 nA       1.319, 1.512, 1.549, 1.538
ss      1.9259      0.5280  0.025     540 nA       1.327, 1.512, 1.548, 1.538
ff      1.9676      0.5293  0.026     572 nA       1.322, 1.512, 1.548, 1.539
======  ==========  ======  ========  ===========  ============================

kappa barely moves with the corner, because the corners shift the threshold
and the gate sweep is made at each corner's own operating point. Note that
kappa and n_s are not reciprocal on these models. The local kappa rises to
0.70 at 1 pA, and n_s doubles below threshold as the plan describes. The
window fit's kappa is used only to work out VGH (the stored values, and the
VGH of any other ratio ``rowsa ladder`` is asked for) and for the gate factor
rule that ``rowsa size pixel`` and ``rowsa ladder`` apply before they start.

Per light level
^^^^^^^^^^^^^^^

At each decade of light from 1 pA to 10 nA (``light_a``) the same deck finds
NV's source voltage at that current (``light_v``) and NV's source conductance
there (``light_gv_s``), from a parabola in ln(I) through the five nearest
points of the source sweep. A gate sweep of 20 mV either side of VGV, with the
source held at ``light_v``, gives NV's local kappa (``light_kappa``). A second
nfet at NH1's size has its source and its drain at ``light_v``, and at each
stored VGH a sweep of Vds from -2 to +2 mV in 1 mV steps gives its conductance
at Vds = 0 by the five-point difference (``light_gh_r1_s`` at 3.0000 V and
``light_gh_r0p1_s`` at 2.8873 V). The fit stops if a conductance is not
positive or a local kappa lies outside 0.1 to 1. At tt:

=======  ========  ========  =========  ============  ============  ===========  =============
Light    Node (V)  NV local  Gv (nS)    Gh at 3.0000  Gh at 2.8873  Gh/Gv at     Gh/Gv at
                   kappa                V (nS)        V (nS)        3.0000 V     2.8873 V
=======  ========  ========  =========  ============  ============  ===========  =============
1 pA     2.1153    0.6951    0.03306    0.04204       0.002410      1.2719       0.0729
10 pA    2.0367    0.5595    0.2665     0.3222        0.02952       1.2092       0.1108
100 pA   1.9468    0.5252    2.523      3.037         0.3115        1.2037       0.1235
1 nA     1.8547    0.5219    24.90      29.54         3.104         1.1862       0.1247
10 nA    1.7632    0.5364    255.9      271.9         29.74         1.0626       0.1162
=======  ========  ========  =========  ============  ============  ===========  =============

The predictions use the two conductances alone, and the local kappa is kept
in the file for reference. Between two fitted levels each conductance is
interpolated in log-log, and at a gate bias other than the stored ones NH's
conductance is taken on the exponential through its two stored values. NH's
conductance is scaled by the design's own W/L over that of the fit
(``nh_w``, ``nh_l``), so a wider NH1 shows in the predictions as it does in
the benches. The file also records both VGH values, and the tools refuse a
fit made at another VGH or without the per-light figures, so ``make
committed`` must follow ``rowsa size pixel --write`` whenever it changes a
bias.

Detector gain
^^^^^^^^^^^^^

The same deck measures the detector's gain. The pixel's eight emitters are
repeated in it with their collectors on AGND and the base open, and a current
source draws the light from the base. The emitters are held by a voltage
source at the source voltage where NV carries the emitter current in the
source sweep, because that is where the node sits in the pixel and the gain of
the floating-base PNP depends on it. Twenty-four bisection steps on log10 of
the base current find the base current at which the emitters carry 1 pA, 1 nA
and 10 nA, and the gain is Ie / Ib - 1. The fit stops if the emitter current
at the base current it found is more than 1% off its target. The gain grows
thirtyfold over the range, so a bench that draws light from BASE must take its
base current from this table and not from one assumed gain.

======  ==========  ==========  ===========  ==================
Corner  Gain, 1 pA  Gain, 1 nA  Gain, 10 nA  Base current, 1 nA
======  ==========  ==========  ===========  ==================
tt      0.23635     4.007       7.347        199.7 pA
ss      0.23797     4.257       8.195        190.2 pA
ff      0.23629     3.773       6.618        209.5 pA
======  ==========  ==========  ===========  ==================

A second calculation holds the tt figures. The whole schematic pixel, with its
node set by its own NV, carries 1.0001 nA and 10.000 nA from AVDD at the stored
base currents, and its node is within 0.1 mV of the held voltage (the test of
the stored gain against the pixel).

Sizing
~~~~~~

``rowsa size pixel --lambda-nodes 1.0 --pitch-um 20`` prints, for each fitted
corner (run at commit 1739be2, whose design and fit are those of 3c1930f):

====================================================  ======  ======  ======
Figure                                                tt      ss      ff
====================================================  ======  ======  ======
VGH - VGV for lambda/L = 1.0 (mV)                     -4.0    -4.0    -4.0
VGH - VGV at Gh = Gv (mV)                             0.0     0.0     0.0
VGH - VGV at Gh = 0.1 Gv (mV)                         -112.7  -112.8  -112.5
Gh/Gv at the stored Gh = Gv VGH, 1 pA                 1.2719  1.1921  1.3544
lambda/L at the stored Gh = Gv VGH, 1 pA              1.1628  1.1280  1.1979
Gh/Gv at the stored Gh = Gv VGH, 100 pA               1.2037  1.1432  1.2858
lambda/L at the stored Gh = Gv VGH, 100 pA            1.1331  1.1060  1.1688
Gh/Gv at the stored Gh = Gv VGH, 10 nA                1.0626  0.9993  1.1303
lambda/L at the stored Gh = Gv VGH, 10 nA             1.0688  1.0387  1.1001
Gh/Gv at the stored Gh = 0.1 Gv VGH, 1 pA             0.0729  0.0666  0.0790
lambda/L at the stored Gh = 0.1 Gv VGH, 1 pA          0.3636  0.3532  0.3731
Gh/Gv at the stored Gh = 0.1 Gv VGH, 100 pA           0.1235  0.1176  0.1316
lambda/L at the stored Gh = 0.1 Gv VGH, 100 pA        0.4343  0.4269  0.4443
Gh/Gv at the stored Gh = 0.1 Gv VGH, 10 nA            0.1162  0.1096  0.1233
lambda/L at the stored Gh = 0.1 Gv VGH, 10 nA         0.4251  0.4166  0.4341
NV at 10 nA, share of its specific current            0.0180  0.0185  0.0175
Log slope, 1 to 10 pA (mV/decade)                     78.7    78.7    78.7
Log slope, 10 to 100 pA                               89.9    90.0    89.9
Log slope, 100 pA to 1 nA                             92.1    92.1    92.0
Log slope, 1 to 10 nA                                 91.6    91.5    91.6
====================================================  ======  ======  ======

The three VGH - VGV rows come from the window fit's kappa with equal W/L
ratios, and the Gh/Gv and lambda/L rows from the conductances per light
level. The tool also prints the assignment's sqrt(Gh/Gv) at 100 pA beside
these. The cell is 20 x 20 um with 90.62 um2 of exposed emitter (fill
22.66%). NV stays well inside weak inversion at 10 nA, where the plan asks
for at most 0.1 of the specific current at ss. Any W/L down to 0.093 would do.
The predicted slopes are within 1.4 mV of the log slope bench after
extraction (see Results), so a single device at NV's size predicts the
pixel's slope, and the detector and the follower's gate add almost nothing.
``rowsa size pixel`` refuses a space constant that needs the gate factor
exp(kappa (VGH - VGV) / UT) outside 0.1 to 10, where the window fit does not
reach, and a pitch at which the devices do not fit, naming the limit in each
case.

The ladder
~~~~~~~~~~

The ladder bench, ``benches/ladder.sp``, holds 16 pixels in a row. WEST of
each is on the node of the one before, NORTH is on the pixel's own node, and
the first pixel's WEST is its own node, so both ends are open. Each pixel's
AVDD has its own source, whose current is exactly that pixel's NV current.
Every node sinks the same background current, the parameter ``background``
that ``signoff`` sets for each row:

==========================  ===========
Row                         Background
==========================  ===========
``lambda_ratio_1``          100 pA
``lambda_ratio_0p1``        100 pA
``lambda_ratio_1_light``    1 pA, 10 nA
``lambda_ratio_0p1_light``  1 pA, 10 nA
==========================  ===========

Node 8 also carries a 1 A AC source, and an AC analysis at 0 Hz gives the
small-signal rise of every AVDD current about the DC state. At 0 Hz the AC
analysis is the circuit's DC network linearized at its operating point, so the
rise does not depend on the impulse's size and needs no difference of two
nearly equal currents. At 1 Hz the capacitances already moved ``lambda_r1`` by
0.2% at 1 pA (a probe on the extracted pixel of commit a662dfc, with NH1 and NH2
at 2/4 um). The earlier deck added a 1 nA DC impulse to a 100 pA
background, which is no longer small at 1 pA. lambda/L is -1/ln of the mean
ratio of neighbouring rises over nodes 8 to 10 and 8 to 6, taken once at each
stored VGH. The deck prints ``lambda_r1`` and ``lambda_r0p1``, and the tool's
predictions for each light level and fitted corner on lines beside them.

When Newton iteration, gmin stepping and source stepping all fail, ngspice 38
and later find the operating point by a transient from zero (optran, on by
default). That answer is wherever the transient stopped, not a DC state, and
ngspice reports no error with it. A probe that swept the DC impulse on the same
extracted ladder at reltol 1e-6 fell through to it at every point and printed
lambda/L of about 4.5e5 nodes, with no error. The deck therefore turns the
fallback off with ``optran 1 1 1 0 10u 0`` (a step size of 0 disables it and
keeps the first three methods) and sets ``strict_errorhandling``, so a failed
operating point ends ngspice with an error before any figure is printed, and
``signoff`` voids the run. ``tests/cases/optran_only.sp`` holds a node between
two capacitors with no DC path, which plain ngspice resolves to 0.5 V through
the fallback without an error. The test runs it again with the deck's two lines
and requires an error and no figure. With the fallback off, every operating
point of the extracted ladder at the three backgrounds and three corners
converges, at 1 pA and 100 pA after dynamic gmin stepping (``make signoff`` at
commits c55433c, 5aeee4d and 3c1930f).

A test checks the small-signal figures with a second calculation on the
schematic pixel at tt and 100 pA. It sweeps the DC impulse from -10 to +10 pA
in 41 steps, with the fallback off, and takes the least-squares slope of each
AVDD current as its rise. At commit 095829e, with NH1 and NH2 at 2/4 um, the
sweep gave 1.07429 and 0.40846 against the AC analysis's 1.07424 and 0.40835,
and the test holds them within 0.05% and 0.1%.

``rowsa ladder --nodes 16 --ratio 1 0.1`` puts the same deck beside the closed
form, the assignment's sqrt(Gh/Gv) and a NumPy solve of the linear 16-node
ladder with the same open ends, each on the Gh/Gv that the fit predicts at the
run's light. It passes the background to the deck as a ``.param`` and runs
one deck for each of 1 pA, 100 pA and 10 nA, unless ``--background`` gives
other currents in A. A background outside the fitted 1 pA to 10 nA is
measured but not predicted. The command exits non-zero if the NumPy solve and
the closed form differ by more than 0.5% at the centre, which happens on 16
nodes above Gh/Gv = 4.99 (lambda/L = 2.25), where the decay still reaches the
ends. It runs up to three ngspice jobs at once. The three default backgrounds
at tt took 6.9 and 6.1 s of wall time on this machine (two runs under
``/usr/bin/time`` at commit 1739be2), and all three corners 19.4 s, most of it
spent loading the kit's model library. Any ratio but 1 and 0.1 is biased from
the tt fit, and the command refuses one that the fit can't reach, by the same
gate factor rule as ``rowsa size pixel``, before it starts ngspice.

The measured figures below come from the whole ``make signoff`` run at commit
3c1930f, on the netlist extracted with RC parasitics. The predictions are
those of ``rowsa size pixel`` (see "Sizing"), and the NumPy solve of ``rowsa
ladder`` meets them within 0.0001 nodes.

================================  ======  ======  ======  ===============
Figure                            tt      ss      ff      Limit
================================  ======  ======  ======  ===============
Gh = Gv, 1 pA, predicted          1.1628  1.1280  1.1979
Gh = Gv, 1 pA, extracted          1.1519  1.1170  1.1877  0.7793 to 1.2988
Gh = Gv, 100 pA, predicted        1.1331  1.1060  1.1688
Gh = Gv, 100 pA, extracted        1.1295  1.0982  1.1618  0.7793 to 1.2988
Gh = Gv, 10 nA, predicted         1.0688  1.0387  1.1001
Gh = Gv, 10 nA, extracted         1.0695  1.0392  1.1007  0.7793 to 1.2988
Gh = 0.1 Gv, 1 pA, predicted      0.3636  0.3532  0.3731
Gh = 0.1 Gv, 1 pA, extracted      0.3619  0.3520  0.3722  0.3026 to 0.5044
Gh = 0.1 Gv, 100 pA, predicted    0.4343  0.4269  0.4443
Gh = 0.1 Gv, 100 pA, extracted    0.4333  0.4246  0.4422  0.3026 to 0.5044
Gh = 0.1 Gv, 10 nA, predicted     0.4251  0.4166  0.4341
Gh = 0.1 Gv, 10 nA, extracted     0.4244  0.4158  0.4332  0.3026 to 0.5044
================================  ======  ======  ======  ===============

Every row is met at every corner and light level. The least margin is 8.6%,
at Gh = Gv, 1 pA and ff (1.1877 against the 1.2988 ceiling). At Gh = 0.1 Gv
the ladder stays 16.3% over the floor (1 pA, ss) and 12.3% under the ceiling
(100 pA, ff). Every prediction lies within 1% of the extracted figure, and
``tests/test_ladder.py`` holds them within 2%. Note that the "Gh = Gv" bias
does not give Gh = Gv. The fit puts Gh/Gv at 1.27, 1.20 and 1.06 at 1 pA,
100 pA and 10 nA (tt) for that bias, and at 0.073, 0.124 and 0.116 for the
"Gh = 0.1 Gv" bias, and the ladder bears this out, because the stored VGH
values come from NV's kappa law with equal W/L ratios (see "Space
constant"). The rows' windows are wide enough for this, but a VGH sized from
the conductances per light level would centre both ratios, and that is still
to be done.

The schematic pixel gives the same figures within 0.0003 nodes at 100 pA and
10 nA. At 1 pA it reads 0.0008 to 0.0021 lower at Gh = Gv and 0.0012 to
0.0015 higher at Gh = 0.1 Gv (``rowsa ladder --corners tt ss ff`` at commit
1739be2, whose design is that of 3c1930f).

The dim end
^^^^^^^^^^^

With NH1 and NH2 at 2/4 um, the size of NV, the Gh = 0.1 Gv ladder read
0.2554, 0.2558 and 0.2551 nodes at 1 pA (tt, ss, ff, ``make signoff`` at
commit 5aeee4d), 16% under the floor of ``lambda_ratio_0p1_light``, while
100 pA and 10 nA read 0.408 to 0.412. The cause study in
``studies/dim_end`` (``cause.md``, schematic at tt, run at commit cad31be)
measured NV and NH alone at the node voltage of each light level. The closed
form of their Gh/Gv at Vds = 0 meets the ladder within 0.0006 nodes, so the
two devices account for the figure. Two effects of the kit's model cause it:

* At the Gh = 0.1 Gv bias NH carries about a tenth of NV's current, so at
  the 1 pA node it ran at about 26 fA. There the model raises its local
  kappa from 0.56 (at the 100 pA background, where it runs at 10 pA) to
  0.96, and the same 112.7 mV gate offset cut its current 38 times instead
  of 10.
* NV's own source slope factor n_s falls from 1.54 to 1.17 at 1 pA, so Gv
  rises 1.32 times against NV's current.

Leakage, the emitters and gmin move the 1 pA figure by under 0.002 nodes,
against the 0.047 it lacked. Three attempts followed, each with a report of
its own:

=================================  ===================================  ==========================
Report                             Change                               Lambda rows
=================================  ===================================  ==========================
"Space constant at the dim end,    ``bias.vgh_r0p1`` moved to 2.9091 V  all met after extraction,
attempt 1: VGH centred on the                                           4.1% least margin, in a
light range"                                                            9.2 mV window of VGH
"Space constant at the dim end,    NH1 and NH2 at 1.5/3 um, biases      all met after extraction,
attempt 2: shorter NH1 and NH2"    unchanged                            8.6% least margin (kept)
"Space constant at the dim end,    each coupling split into a narrow    all met on the schematic,
attempt 3: split couplings on      stack on VGV and a wide device on a  3.1% least margin for the
VGV"                               switched VGH                         best split, not drawn
=================================  ===================================  ==========================

Attempt 1 would also have left a stored VGH that the design flow does not
reproduce. Attempt 2 works because the device's length sets how far under
threshold the model's subthreshold factor steps, and a shorter NH keeps its
lower kappa down to lower currents. At 1.5/3 um NH carries 20% more than NV at
the same gate, and at the 1 pA node it runs at about 90 fA with a local kappa
of 0.77 instead of 26 fA with 0.96, so Gh/Gv falls 1.7 times from 100 pA to
1 pA instead of 4.9 times (``cause_nh_1.5_3.md``, run at commit 10c64e2). NV
is unchanged, so its falling n_s is now the larger part of what is left. NH
and NV now differ in length, and the corners spread the ladder by about 3%
either side of tt, against 0.1% before.

Faults and temperature
^^^^^^^^^^^^^^^^^^^^^^

The planted NH1 fault draws NH1 ten times wider (15/3 um) and keeps the stored
VGH. In ``make signoff`` at commit 3c1930f it read 3.571, 3.499 and 3.646
nodes at Gh = Gv and 100 pA (tt, ss, ff), outside the row, so
``spec:lambda_ratio_1`` catches it. The tool predicts 3.481, 3.393 and
3.597 nodes for the faulty design (Gh/Gv of 12.0, 11.4 and 12.9), and the
closed form at exactly Gh = 10 Gv is 3.175 nodes. The layout writer folds the
wider NH1 into eight 1.875 um fingers, and ``geometry()`` draws the faulty
cell 37.32 x 20 um (at commit 1739be2). DRC and LVS passed on a faulty copy of
the earlier design, with a 20/4 um NH1 in ten 2 um fingers and a 1098.8 um2
cell (``signoff run signoff/pixel.toml --only drc,lvs`` on a clone with the
patch applied and ``make netlists layout`` run). That check has not been
repeated for the 15/3 um fault. The row, not LVS, is what catches the fault.

The stored biases hold their space constants only near 27 C. The gate offset
sets Gh/Gv through exp(kappa (VGH - VGV) / UT), and UT = kT/q follows the
absolute temperature, so the Gh = 0.1 Gv offset (-112.7 mV) gives Gh/Gv of
about 0.05 at -40 C and 0.145 at 85 C. The study in ``studies/temperature``
runs the ladder deck on the extracted pixel at -40, 27 and 85 C at 100 pA,
beside the same prediction with UT at the run's temperature. It was run at
commit 73301fe, with NH1 and NH2 still at 2/4 um, and it has not been run
again on the 1.5/3 um couplings, so every temperature figure in this section
is of the earlier couplings. At the stored Gh = 0.1 Gv bias the ladder read
0.3301 nodes at -40 C and 0.4489 at 85 C (tt, with ss and ff within 0.0011),
against a predicted 0.3266 and 0.4603. Both still lay inside the row's
window, which the specification checks at 27 C only.

To hold Gh/Gv, a bias generator must make VGH - VGV proportional to absolute
temperature: -87.5, -112.7 and -134.4 mV at -40, 27 and 85 C, or -0.375 mV/K,
with the tempco of the poly resistor that carries the PTAT current taken into
account (the kit's ``res_xhigh_po`` has -1.47e-3/K against the 3.33e-3/K of
PTAT, so uncompensated it gives 56% of the slope). That generator is pending
as ``release2:cell:bias_generator``. On the 2/4 um couplings the extracted
ladder needed less than PTAT above room temperature (-125.6 mV held the 27 C
figure at 85 C), because kappa as the ladder shows it rose from 0.518 to 0.576
over the range. Above 60 C the floating base adds a dark current to every node
at every corner (66 to 77 pA at 85 C), which raised the 85 C figures by about
0.02 nodes.

Column readout
--------------

The column line carries 1 pF and a 2 uA sink (the locked ``cload`` and
``icol``). While a row is off, the keeper NK draws 400 nA from OUTBUF, so
OUTBUF rests just above its selected level instead of floating up towards the
node. When the row is selected, NSF's gate charge follows OUTBUF to its
selected level and SEL's rise couples in through the wiring near SEL. At 1 pA
the node keeps that charge for milliseconds, so the column output is off by
the charge over the node capacitance. The 4.5 x 4.5 um plate of CN brings the
node at 1 pA from 70.8 to 115.6 fF at tt. How the keeper current and the plate
were chosen is described under "Keeper current and plate" below.

The settle bench, ``benches/settle.sp``, has one column for each case and
rows across the columns. Each pixel has its own AVDD source, and its light is
drawn from its base.

====================  =========================================  ==============================
Case                  Column before the measured row rises       Measured pixel
====================  =========================================  ==============================
``1p_after_10n``      a 10 nA pixel selected                     1 pA
``1p_after_1p``       a 1 pA pixel selected                      1 pA
``10n_after_1p``      a 1 pA pixel selected                      10 nA
``10n_after_10n``     a 10 nA pixel selected                     10 nA
``1p_after_idle``     every row off for a long time, OUT at 0 V  1 pA
``10n_after_idle``    every row off for a long time, OUT at 0 V  10 nA
====================  =========================================  ==============================

The deck first finds each pixel's base drive with the keeper, the rows and the
sinks off, holding the supply current above its dark value to the target, and
prints the gain it found (``beta_1p``, ``beta_10n``). The transient then
starts from the operating point with the previous row selected and the
measured row off, drops the previous row at 100 ns and raises the measured row
at 110 ns. The final value of each case is an operating point with the
measured row selected. ``python -m rowsa.settle``, the bench's post script,
reads the waveforms and prints ``settle_ns`` (the latest entry into 1 mV of
the final value, over all six cases), ``kick_mv`` (the node's largest
excursion at selection), ``out_low_v`` and ``out_high_v``, and each case's own
settle time, kick, final output and error at 2 us. A case still outside the
band at the end of the 4 us window is given the window's length, which fails
the row.

When no row of a column has been selected for a while, the 2 uA column bias
pulls OUT down to 0 V. An ideal current source would pull the column below
ground in the operating point, so the idle columns' sink is
``icol * tanh(V(OUT) / 0.1 V)``. It gives the full 2 uA across the output range (to
within 4e-6 at 0.66 V, the lowest settled output) and falls to zero at 0 V, as
a transistor sink does when it leaves saturation. The idle column's second
pixel sits at the measured level on a row that is never selected. The idle
sinks are off during the drive search, like the others, because at 0 V NSEL
leaks into the column through NSF and the search would read that leak as light.
With them left on, the 1 pA idle column settled 1.2 mV below the other 1 pA
columns on the schematic at tt (the ngspice test of ``tests/test_settle.py``,
run once with that line taken out of the template), and the test holds the
two within 0.2 mV.

Selecting a 1 pA pixel in an idle column swings OUT up by about 1 V, and the
coupling between NODE and OUT puts its share of that swing onto the node,
which at 1 pA keeps it for milliseconds. Before OUT's AGND shield that
coupling was 0.171 fF, and the 1 pA pixel read from an idle column was still
1.8 to 2.8 mV high at the end of the 4 us window (``make signoff`` at commit
c55433c, on a branch without the shield, with the 2 x 2 um plate and the
600 nA keeper). With the shield it is 0.0066 fF, which puts about 0.06 mV on
the node for a 1.04 V swing at tt.

The figures below come from the whole ``make signoff`` run at commit 3c1930f,
on the extracted pixel. Each case's settle time is its entry into the 1 mV
band, the error is the column output 2 us after selection less its final
value, and the kick is the node's largest excursion at selection.

==================  ======  ======  ======  ======  ======  ======  =====  =====  =====
Case                Settle (ns)             Error at 2 us (mV)      Kick (mV)
------------------  ----------------------  ----------------------  -------------------
Corner              tt      ss      ff      tt      ss      ff      tt     ss     ff
==================  ======  ======  ======  ======  ======  ======  =====  =====  =====
``1p_after_10n``    160.1   160.7   153.7   -0.332  -0.250  -0.276  -2.36  -2.12  -2.65
``1p_after_1p``     116.2   111.0   110.7   -0.488  -0.356  -0.433  -0.66  -0.60  -0.73
``10n_after_1p``    217.4   219.8   215.2   -0.030  -0.028  -0.033  +1.20  +1.08  +1.34
``10n_after_10n``   98.9    100.1   98.0    +0.004  +0.003  +0.004  -0.52  -0.48  -0.57
``1p_after_idle``   161.2   163.6   153.3   +0.005  +0.061  +0.159  -5.82  -4.93  -6.91
``10n_after_idle``  150.3   154.6   145.8   +0.087  +0.072  +0.104  -3.39  -2.85  -4.03
==================  ======  ======  ======  ======  ======  ======  =====  =====  =====

==============================================  ======  ======  ======  ============
Figure                                          tt      ss      ff      Limit
==============================================  ======  ======  ======  ============
Settle, latest case (ns)                        217.4   219.8   215.2   at most 2000
Column output at 10 nA (V)                      0.746   0.666   0.828   at least 0.4
Column output at 1 pA (V)                       1.039   0.956   1.123   at most 1.4
Detector gain at 1 pA, above the dark current   0.207   0.182   0.240
Detector gain at 10 nA                          7.35    7.73    6.98
==============================================  ======  ======  ======  ============

Every case is inside the band within 220 ns at every corner, so ``settle``
holds with almost 1.8 us to spare. The latest case is the 10 nA pixel read
after a 1 pA row. Two microseconds after selection the 1 pA cases are within
0.49 mV of their final values, inside the 0.53 mV that the keeper study takes
as its margin, and the 10 nA cases within 0.11 mV. Read after a selected row,
the 1 pA pixel ends low, because the charge that follows OUTBUF outweighs
SEL's. Read from an idle column it ends closest, because OUT's rise from 0 V
pushes the other way. That case also gives the worst kick at the select edge,
a dip of 4.9 to 6.9 mV, and it is back in the band within 164 ns. With NH1 and
NH2 at 2/4 um (``make signoff`` at commit 5aeee4d) the latest case settled in
216.2 to 220.5 ns over the corners, against 215.2 to 219.8 ns now.

Keeper current and plate
~~~~~~~~~~~~~~~~~~~~~~~~

The keeper study ("Keeper current and node capacitor", under "Choice", in
``studies/keeper``) ran the settle bench on the extracted pixel at tt, ss and
ff for a grid of plates and keeper currents, with OUT shielded and the
idle-column cases in the bench (grid run at commit fe8c111). A point holds the
margins when, at every corner, ``settle`` is at most 1400 ns and every 1 pA
case is within 0.53 mV of its final value 2 us after selection. The 1 pA error
changes sign as the keeper current rises, so near the turn a small figure can
come from cancellation alone. A keeper current therefore counts only where both
its neighbours in the grid hold the margins too.

Among those points the study takes the least product of the static power per
pixel and the node's time constant at 1 pA, each the worst over the three
corners. The power matters because the keeper runs in every pixel of the array.
The time constant matters because the readout waits five of them after each VGH
change, which sets the light floor of the contrast mode for a given frame time.
The choice is 400 nA with a 4.5 x 4.5 um plate. The study measured the selected
node at 1 pA from its admittance (the capacitance at 100 kHz and the
conductance at 1 Hz), and the pixel's AVDD current with its row off:

=======================================  ======  ======  ======
Figure at 400 nA and 4.5 x 4.5 um        tt      ss      ff
=======================================  ======  ======  ======
Node at 1 pA, without the plate (fF)     70.8    75.1    66.2
Node at 1 pA, with the plate (fF)        115.6   126.8   104.7
Node conductance at 1 pA (pS)            34.7    34.7    34.7
Node time constant at 1 pA (ms)          3.33    3.66    3.02
Static power per pixel, row off (uW)     1.32    1.32    1.32
=======================================  ======  ======  ======

The product is 1.32 uW times 3.66 ms, or 4.84 uW ms. The earlier choice,
2 x 2 um at 600 nA, was the smallest plate that held the margins and gives
1.98 uW and 2.53 ms (5.00 uW ms). Larger plates at lower currents save power
but lose more in speed, for example 10.855 x 9.215 um at 200 nA with 0.66 uW
and 8.99 ms (5.95 uW ms). The product is flat near its least value, so the
choice is a mild one, and a bias generator that sets the keeper current for
each column, or a specified frame time, would move it. The sign-off run at
commit 5aeee4d agrees with the study at this point (220.5 ns, -0.457 mV at
2 us and a -6.63 mV kick, against the study's 220 ns, -0.46 mV and -6.63 mV).

Each pixel draws 400 nA from AVDD through NSF for the keeper, 1.32 uW at
3.3 V, on top of NV's 1 pA to 10 nA (at most 33 nW). A 64 x 64 array draws
5.4 mW for its keepers. A selected row adds the column's 2 uA (6.6 uW for each
column), and the replica that makes VKEEP draws another 400 nA once for the
whole array.

Fixed-pattern noise
-------------------

The fixed-pattern bench, ``benches/fpn.sp``, holds one pixel with its row
selected and its column on an ideal 2 uA sink, which is the column bias of the
settle rows. WEST and NORTH are on the pixel's own node. VKEEP comes from a
diode-connected replica of NK fed from AVDD with the design's keeper current.
Uniform light is the same base photocurrent in every pixel, so every sample
draws one fixed base current, the 199.7 pA of the tt gain at 1 nA in the fit.
``signoff`` draws 40 seeded mismatch samples at tt and takes the sigma of
``out_mv`` for the row ``fpn_sigma`` (a stretch row, at most 15 mV). The
replica is sampled as well. An array shares one VKEEP, so its offset is common
to every pixel, and in this bench it adds a small common part to each sample.

The deck also prints ``node_v`` and ``emitter_na``, which no row reads. The
emitter current is the AVDD current of a second operating point with the row
deselected and the column sink and keeper off, where AVDD carries NV's current
alone. NSF's gate draws no current, so the node is the same in both.

In the whole ``make signoff`` run at commit 3c1930f, the 40 samples of the
extracted pixel give a sigma of 10.63 mV (mean 824.0 mV, 803.5 to 844.6 mV,
node sigma 2.25 mV), so ``fpn_sigma`` holds with 29% in hand. The run at commit
5aeee4d, with NH1 and NH2 at 2/4 um and the same seeds, gave 11.70 mV (mean
822.9 mV, 797.1 to 842.9 mV, node sigma 2.24 mV). NH1 and NH2 carry no current
in this bench, because both their ends are on the node, so we take the 1.07 mV
step to be the draws falling differently on the resized devices. We have not
traced it. The schematic pixel at commit 5aeee4d gives 9.76 mV with a node
sigma of 2.91 mV (``signoff sim signoff/pixel.toml fpn --schematic --samples
40``, 2.5 s of wall time). The document at commit 2620053 gives the same
9.76 mV for the 600 nA keeper and the 2 x 2 um plate, and the one at commit
c78fe16 gives 9.80 mV for a 100 nA keeper and 9.83 mV with the keeper off. The keeper
therefore leaves the sigma where it was, and most of the sigma is the
follower's threshold, since the node itself moves by only 2 to 3 mV. A sigma
from 40 samples is uncertain by about 11% of itself, and the extracted netlist
names and orders its devices differently, so its samples are other draws. At
commit 5aeee4d the step from 9.76 to 11.70 mV was about 1.8 times that
uncertainty, and we have not run more samples to tell a real effect of the
extraction from the draw. The schematic has not been sampled again with the
shorter couplings.

Array
-----

``rowsa array 4x4`` places sixteen pixels by abutment on the pitch, which is
the size of the drawn pixel (20 x 20 um at the committed sizes, read from the
layout writer rather than assumed). Row 0 is the north row and column 0 the
west column, so pixel (r, c) is the instance ``X{r}_{c}`` with its origin at
x = 20c um and y = 20(3 - r) um. The top cell ``pixel_array4x4`` holds
the instances and the labels of its ports and no shape of its own. The command
writes the netlist ``cells/pixel_array4x4.spice`` and the Magic Tcl that
``make layout`` runs after drawing the pixel. Any size from 1 x 1 to 16 x 16
can be drawn, and a size outside that range or not written as ROWSxCOLUMNS
stops the command with one line before anything is written.

The pixel was drawn to abut, so no wiring is added at the array level. Every
global runs in met1 across the full width and in met2 over the full height,
so each rail meets its neighbour's on the shared edge. SEL is a met1 line across
each row, and OUT a met2 track down each column. NODE leaves the east edge on
met1 at the height where the east neighbour's WEST enters (y = 4.4 to 4.7 um),
and it leaves the south edge on met2 under the track where the south
neighbour's NORTH enters (x = 9.59 to 9.87 um against 9.60 to 9.86 um). The
n-well of each detector is 1.9 um from its east and west neighbours' and
10.38 um from those above and below, against the 1.27 um that the rules ask.
Each pixel's base is a net of its own.

The netlist has one instance for each pixel, with no m=. Pixel (r, c) is
wired as follows:

=====  =================================================================================
Port   Net
=====  =================================================================================
NODE   ``N{r}_{c}``, or ``EAST{r}`` in the east column, or ``SOUTH{c}`` in the south row
WEST   the west neighbour's node, or ``WEST{r}`` in the west column
NORTH  the north neighbour's node, or ``NORTH{c}`` in the north row
SEL    ``SEL{r}``
OUT    ``OUT{c}``
BASE   ``BASE{r}_{c}``
=====  =================================================================================

For example, in a 2 x 3 array ``X1_1`` has its node on ``SOUTH1``, its WEST on
``SOUTH0`` (the node of ``X1_0``) and its NORTH on ``N0_1``. The south-east
pixel's node is ``EAST{R-1}`` (see below).

The ports of ``pixel_array4x4`` come in this order:

==================  ===============  =====  ==============================================
Ports               Edges            Layer  Use
==================  ===============  =====  ==============================================
SEL0 to SEL3        west and east    met1   row select, one for each row
OUT0 to OUT3        north and south  met2   column line, one for each column
WEST0 to WEST3      west             met1   the west column's WEST
NORTH0 to NORTH3    north            met2   the north row's NORTH
EAST0 to EAST3      east             met1   the east column's nodes; EAST3, the south-east node, is
                                            also its one port on the south edge (met2)
SOUTH0 to SOUTH2    south            met2   the south row's nodes but the corner's, which is EAST3
VGV, VGH, VKEEP     all four         both   global biases
AVDD, AGND          all four         both   supply and ground
BASE0_0 to BASE3_3  none             met1   each pixel's floating base, in row-major order
==================  ===============  =====  ==============================================

Each port is labelled on the pixel metal that carries it, SEL{r} on the west
pixel of its row, OUT{c} on the north pixel of its column and the globals on
both metals of pixel (0, 0). The LEF gives each port all the metal of its net,
so SEL and OUT reach both ends of the array and the globals all four edges. An array can therefore tile another. EAST{r} meets
WEST{r} of an array placed to the east, and SOUTH{c} meets NORTH{c} of one
placed below. The bases are brought out as ports, as in the pixel, so that a
testbench can draw light from them, because the inner nodes of the array are
not ports. In a product they are left open.

The south-east corner
~~~~~~~~~~~~~~~~~~~~~

The node of the south-east pixel reaches both the east and the south edge, so
it would be both EAST3 and SOUTH3. A SPICE subcircuit can't give one net two
port names without an element between them, and an ideal short is not allowed
in a signed-off cell. We tried both names as ports on the 1 x 1 and 2 x 2
arrays. ``signoff run`` then reports "the ports EAST0 and SOUTH0 are shorted"
in its LVS check and refuses to extract the cell. It joins two ports of a
schematic only through IHP's tie cells, which the sky130 kit does not have.
Magic's ``lef write`` likewise keeps one pin for the two labels.

The corner's node is therefore the port EAST3 alone, and the array has three
SOUTH ports. Its south end still carries a plain label SOUTH3 (no port), so
that whoever abuts an array below finds the name there. A testbench reaches
that node as EAST3. The tests draw 1 x 1 and 2 x 3 arrays in Magic,
extract them flat with only the array's own labels, and check that SOUTH{C-1}
lands on the net of EAST{R-1} while no other two port labels share a net.

One port for the corner is the design, not a limit of the tools waiting to be
lifted, so the pending list has no row for it. It once had a 'tool:' row
``pixel:lvs:pixel_array4x4/SOUTH3``, which ``signoff run`` reported had
nothing failing under it, and the row was removed.

Through tracks
~~~~~~~~~~~~~~

Thirteen wires cross the pixel from edge to edge and meet the neighbours' wires
in the array. Each of them carries its port label twice, as a square of its own
width at each end where it leaves the cell. A cut anywhere along such a wire
then leaves two pieces under one port name, and the pixel's LVS in ``signoff
run`` fails with "the port VGH is open: its labels at (5.77,19.87),
(5.77,0.13) are not connected".

=====  ===========================================  ========================
Layer  Wires                                        A cut in the pixel fails
=====  ===========================================  ========================
met1   SEL, VKEEP, AVDD, VGH, VGV, AGND guard line  LVS
met1   AGND rail over the P tap                     DRC over the tap's mcons,
                                                    LVS past them
met2   AGND, OUT, VGV, VGH, VKEEP, AVDD             LVS
=====  ===========================================  ========================

The rail lies on the P tap's li strip and its row of mcons, which join the two
pieces of a cut rail again, so a cut there is no open. DRC reports it instead,
because the mcons under the gap lose their met1 (met1.4). A cut east of the
mcons (x = 19.35 to 19.65 um) fails LVS like the others.

With one label on each wire, as first drawn, the label stayed on one piece and
the other floated with no device on it, so the pixel passed DRC and LVS. The
VGH track cut from y = 10.0 to 10.3 um, just above its via, is the example. The
array still failed, because every pixel carries the cut. Each row's VGH line
then reaches the tracks only below the cuts, and the four rows fall apart into
nets of their own. A cut in one pixel alone does no harm in the 4 x 4 array,
because the other three columns' tracks join the rows, but in a single-column
array it splits VGH at the cut. Both cases were run through ``signoff run
--only lvs`` on flattened copies of the 4 x 4 and 4 x 1 arrays, with the track
erased from y = 10.0 to 10.3 um in pixel (1, 1) and in pixel (1, 0). The 4 x 4
copy matched, and the 4 x 1 copy left the three rows below the cut on a net of
their own. Cuts in the guard line and at the east end of the rail were caught
nowhere. Note that Magic on its own does not see such a cut either. It only
warns that a label is "attached to more than one unconnected node", and
``ext2spice`` then joins the pieces by name. ``signoff`` gives each label a
name of its own before it extracts, so it sees the open.

``tests/test_tracks.py`` draws the pixel once for each wire, with a 0.3 um gap
near the middle of the cell where no other shape of that layer lies. It adds
the rail cut past its mcons and the VGH cut above its via, runs ``signoff run
--only lvs`` on all sixteen drawings in one configuration and ``--only drc`` on
the rail's, and takes about 11 s. The planted fault ``vgh_track_cut`` makes the
VGH cut in the layout writer, and the faults check needs the array's LVS to
fail. The pixel's LVS fails with it.

LEF views
~~~~~~~~~

``make views`` writes ``lef/pixel.lef`` and ``lef/pixel_array4x4.lef`` with
Magic's ``lef write`` from the .mag files of ``make layout``, and ``make
layout`` writes the same into ``build/lef`` for the rebuilt check. Each pin
carries all the li1 and metal of its net, and every other shape is under OBS.
The base pins also carry the n-well.

Sign-off
~~~~~~~~

The array is a second cell of the pixel configuration. The whole ``.ci/run`` on
a clean clone at commit 1745416, whose design is that of 5aeee4d, took
4 min 44 s of wall time (4:43.98 under ``/usr/bin/time -v``) on this machine. That
covers making the ``.venv``, the 909 tests (164 s) and ``make signoff``, and
the run ended SIGNOFF OPEN on ``log_slope_max`` and ``lambda_ratio_0p1_light``,
which was still open with NH1 and NH2 at 2/4 um. The CI run gave the array
and pixel figures of ``make signoff`` at commit 5aeee4d. The array's checks
in ``make signoff`` at commit 3c1930f, with the shorter couplings, gave:

=======  ==================================================  ======
Check    Array                                               Result
=======  ==================================================  ======
drc      Magic's full deck and the kit's KLayout deck        clean
lvs      240 devices and 44 ports                            match
pex      780.6 fF and 2436 resistors of wiring               clean
lef      44 pins, 80 x 80 um, no metal outside a PIN or OBS  clean
rebuilt  netlist and both LEFs equal to the fresh build      equal
=======  ==================================================  ======

In the same run the pixel's own extraction has 47.94 fF and 59 resistors of
wiring. At commit 5aeee4d they were 781.9 fF and 2445 resistors for the array
and 48.02 fF and 60 resistors for the pixel.

Running ``signoff run signoff/pixel.toml --only drc,lvs,pex,lef`` twice with
the array and twice with the pixel alone, the array added 2 to 3 s to the pex
check, up to 1 s to each of the others, and under 1 s of wall time. Its
own extraction (``signoff extract signoff/pixel.toml pixel_array4x4``) takes
3.9 s. The extracted netlist holds 128 PNPs, 96 nfets and 16 MIMs. Each
``BASE{r}_{c}`` holds the bases of its pixel's eight emitters and nothing
else. Each inner node ``N{r}_{c}`` holds eight emitters, CN, NSF's gate and
five channel ends (its own NV, NH1 and NH2, the east neighbour's NH1 and the
south neighbour's NH2). The east and south nodes lack the ends of the missing
neighbours, four each and three at the corner, as the schematic has it. The
grid bench measures the array (see "Two-dimensional response").

The same four checks also pass on 1 x 1, 2 x 2 and 2 x 3 arrays added to a
copy of the configuration. Moving the east column of a 2 x 2 array 0.2 um to
the east, or its north row 0.2 um up, leaves DRC clean but fails LVS (SEL and
OUT lose gates and channel ends in the first case, VGV, VGH and VKEEP fall
apart in the second), so a broken join does not pass unseen.

Column coupling
~~~~~~~~~~~~~~~

In the array's own extraction (``signoff extract signoff/pixel.toml
pixel_array4x4``, run at commit 995f1d5, and the extracted array of ``make
signoff`` at commit 5aeee4d reads the same), every node couples 0.0066 fF to
the OUT of its own column and 0.0470 fF to the OUT of the column to its east,
the same in every row and column, and nothing to the other two. Before OUT's
AGND shield (the same extraction at commit 8cd4a9b) the own column's figure
was 0.1706 fF and the east one the same 0.0470 fF, so a node's coupling to
all the column lines fell from 0.218 to 0.054 fF. The east figure is the east
neighbour's OUT-WEST coupling, 0.0430 fF in the pixel's extraction, and
0.004 fF across the shared edge. The east neighbour's WEST is this node: its
met1 line crosses under that pixel's OUT track at y = 4.4 to 4.7 um
(0.016 fF), and the west end of its NH1 diffusion with its li lies under the
track from there up to y = 7.5 um (about 0.02 fF), right under the track,
where no met2 strip can stand between them. It was seven times the own
column's figure. With the shorter NH1, in the extracted array of ``make
signoff`` at commit 3c1930f, every node couples 0.0065 fF to its own column
and 0.0427 fF to the east one (the pixel's OUT-WEST is 0.0388 fF there).

Scale
~~~~~

We built square arrays of 4 x 4, 8 x 8 and 16 x 16 pixels once, outside CI,
and ran ``signoff run --only drc,lvs`` on each, with the pixel as the second
cell of each configuration. ``studies/array_scale/run.sh`` makes the scratch
clone, the configurations (``config.py``) and the layouts, and times each run
under ``/usr/bin/time -v``. The figures are those that commit c0263be, which
added the study, gives from three runs on this machine (8 cores, with other
jobs running, load average 1 to 2), which agreed within 0.7 s. They have not
been taken again since OUT's shield and the present plate were drawn.

=======  ======  ==================  =========  ========  ================
Array    Pixels  Wall time (s)       LVS (s)    DRC (s)   Peak memory (MB)
=======  ======  ==================  =========  ========  ================
4 x 4    16      4.0 to 4.3          1          4         414
8 x 8    64      4.9 to 5.6          3          4 to 5    429
16 x 16  256     13.3 to 13.7        12 to 13   13        733
=======  ======  ==================  =========  ========  ================

The two checks run side by side, so the wall time is the longer of the two.
About 3.5 s of every run is fixed cost (loading the kit and the decks). Above
that, LVS grows about in proportion to the pixel count (3 s to 12 to 13 s for
four times the pixels), and DRC grows by about 8 s from 64 to 256 pixels. The
peak memory is that of the largest single process of the run, as
``/usr/bin/time`` reports it, and we did not find out which tool that is. The
414 MB at 4 x 4 is mostly fixed, and the peak grows by about 300 MB from 64 to
256 pixels, a little over 1 MB a pixel.
A 16 x 16 array therefore checks in well under a minute on this machine.

Two-dimensional response
------------------------

The grid bench, ``benches/grid.sp``, lights the 4 x 4 array evenly, adds a
small impulse to pixel (1, 1), one in from the north-west corner, and reads how
far the impulse spreads. More light pulls every node down, so each pixel's
response is the fall of its column output between the two light states. The
deck prints the response of each of the lit pixel's four neighbours over its
own, and beside them the same ratios from a linear solve of the grid.

Light is drawn from the bases, because the array's inner nodes are not ports.
Every base gives 199.7 pA, which is 1 nA of emitter current at the detector
gain fitted at tt (4.0075). 1 nA is one of the fitted levels of the detector's
gain and of the fit per light level, and the level of the fixed-pattern
bench. The
impulse adds 1% to the base current of pixel (1, 1). The node answers in log,
so the ratio of two voltage rises equals the ratio of the current rises only
for a small step, and the error is about half the lit node's own relative
rise. At 1% the lit pixel's output falls by 109 uV at Gh = Gv and by 305 uV at
Gh = 0.1 Gv (extracted array at tt, ``make signoff`` at commit 3c1930f).
Halving the impulse moved the ratios by at most 0.09% at Gh = Gv and 0.44% at
Gh = 0.1 Gv on the array's schematic at tt with NH1 and NH2 at 2/4 um, and the
test holds them within 0.5%.

VGV is the design's 3.0 V, and VGH takes both stored values in turn (3.0000 V
for Gh = Gv, then 2.8873 V for Gh = 0.1 Gv). VKEEP comes from a
diode-connected replica of NK fed with the keeper current, as in the settle
and fixed-pattern benches. Each column sinks an ideal 2 uA, the locked column
bias of the settle rows. AVDD is one net in the array, so the NV currents
can't be read apart as the ladder reads them, and the nodes are read through
the followers instead. Each row select is a source that follows AVDD times a
gain, and the deck sets the gain to 1 on one row at a time. For each VGH and
each row it takes one operating point with the background alone and one with
the impulse, 16 in all, and a pixel's rise is the difference of its column
output between the two.

Under uniform light every node sits at the same voltage, so the follower's
gain is the same in every pixel, and the ratio of two output rises is the
ratio of the two node rises. A test checks this on the array's schematic by
also probing the inner nodes. The follower's gain is 0.832 at every probed
pixel, and the output and node ratios agree within 0.1%.

The array's edges are left open, as they are on the chip. WEST0 to WEST3 and
NORTH0 to NORTH3 go nowhere, so NH1 of the west column and NH2 of the north
row carry no current. EAST0 to EAST3 and SOUTH0 to SOUTH2 are edge nodes with
nothing tied to them, and the south-east node is EAST3 (see "The south-east
corner"). All 16 operating points converge with gmin at 1e-15, some of them
after ngspice's dynamic gmin stepping (2 at tt, 9 at ss and none at ff on the
extracted array in ``make signoff`` at commit 3c1930f). The smallest rises the
deck reads are a few uV, so it tightens the solver to reltol 1e-6 and vntol
1 nV. Note that at
reltol 1e-8 half the operating points fell through to ngspice's transient
operating point, which left the floating nodes unsettled and gave wrong
figures without an error. ``signoff`` notes such a fallback in its report but
does not fail the run, so a test fails if the schematic run shows one, and the
logs of the extracted runs below show none.

=========================  =========================================================
Printed                    Meaning
=========================  =========================================================
``centre_uv_r1``           change of the lit pixel's column output (uV) at Gh = Gv
``x_r1``                   rise of (1, 2), the east neighbour, over that of (1, 1)
``y_r1``                   rise of (2, 1), the south neighbour, over that of (1, 1)
``west_r1``                rise of (1, 0), an edge pixel, over that of (1, 1)
``north_r1``               rise of (0, 1), an edge pixel, over that of (1, 1)
``..._r0p1``               the same five at Gh = 0.1 Gv
``rowsa predicts ...``     the linear solve's four ratios at each VGH and fitted corner
``r1 row 0 rises ...``     the four column output rises (uV) of each row, a map
=========================  =========================================================

The linear grid
~~~~~~~~~~~~~~~

``rowsa.grid.solve`` solves the same 4 x 4 grid as a linear network, with Gv
from each node to ground, Gh to each neighbour the node has (NH1's along a row
and NH2's along a column), open edges, and a unit current into the lit node. As
on the ladder, the network is linear in x = exp(-V / (n_s UT)), so the solve
gives the rise of each node's NV current, and for a small impulse its ratios
are those of the node voltages. Gh/Gv of NH1 and of NH2 comes from each
corner's fit per light level at 1 nA, the bench's own light, each scaled by
its device's W/L. At the stored biases that is 1.1862, 1.1162 and 1.2591 at
tt, ss and ff for Gh = Gv, and 0.1247, 0.1177 and 0.1319 for Gh = 0.1 Gv. The
deck is rendered once for all corners, so it prints the solve for every
fitted corner, and the reader takes the line of the corner that ran.

The tests hold the solve to a 2 x 2 grid worked by hand. With Gv = 1, Gh = g
and a unit current into (0, 0), symmetry gives (0, 1) and (1, 0) the same rise
a, and with b at (1, 1) and c at (0, 0) the node equations give
a / c = g (1 + 2g) / ((1 + 2g)^2 - 2g^2), which is 3/7 at g = 1. On the
4 x 4 grid at Gh/Gv = 1 the east and south neighbours keep 0.2907 of the lit
pixel's rise and the west and north ones 0.3561, because an edge pixel passes
its rise on to fewer neighbours.

Figures
~~~~~~~

No row reads these figures, so ``signoff run`` leaves the bench out (its
report notes "not run, as no row uses them: grid"). ``signoff sim
signoff/pixel.toml grid --corner tt,ss,ff`` extracts the array and runs the
deck once at each corner (69 s of wall time on two cores for the extraction
and the three runs, at commit 61dca17). ``make signoff``, and so CI, runs the
same command after the sign-off (``make grid`` alone), so the figures are
printed in every run. The table gives them as printed by ``make signoff`` at
commit 3c1930f. The solve is the tool's line for the same corner.

==============================  ========  ========  ========
Figure                          tt        ss        ff
==============================  ========  ========  ========
x, Gh = Gv                      0.31474   0.30600   0.32370
y, Gh = Gv                      0.31462   0.30578   0.32361
x and y, solve                  0.3153    0.3064    0.3242
west, Gh = Gv                   0.38630   0.37516   0.39738
north, Gh = Gv                  0.38621   0.37531   0.39745
west and north, solve           0.3871    0.3759    0.3982
x, Gh = 0.1 Gv                  0.086287  0.082966  0.089976
y, Gh = 0.1 Gv                  0.086410  0.082912  0.090018
x and y, solve                  0.0865    0.0829    0.0900
west, Gh = 0.1 Gv               0.093800  0.089729  0.098051
north, Gh = 0.1 Gv              0.093867  0.089680  0.098002
west and north, solve           0.0939    0.0898    0.0981
Lit pixel, Gh = Gv (uV)         -109.26   -115.08   -103.52
Lit pixel, Gh = 0.1 Gv (uV)     -305.06   -315.60   -294.06
==============================  ========  ========  ========

The bench meets the solve within 0.25% at both biases and every corner, so no
prediction goes on the pending list, which takes those more than 25% apart.
x and y agree within 0.15%, and west and north within 0.08%, which is the
grain of the solver, so the extracted wiring makes no difference between NH1
and NH2 that the bench can see. The test runs the array's schematic at tt
and holds its ratios within 1% of the solve.

Until the fit per light level, the solve took Gh/Gv from the window fit's
single kappa (exactly 1, and 0.0999 at tt for the lower VGH), and the bench
read 3.5 to 3.8% above it at Gh = Gv and 9.0 to 9.9% above it at
Gh = 0.1 Gv (``make signoff`` at commit 5aeee4d, NH1 and NH2 at 2/4 um). NH's
conductance at the bench's own light closes that gap. The bench runs at 1 nA
alone. An earlier probe of the deck at the fitted 1 pA point, on the 2/4 um
couplings, found every operating point falling through to the transient
fallback, so the other light levels are covered by the ladder.

Results
-------

The figures below come from ``signoff run signoff/pixel.toml``, run whole by
``make signoff`` at commit 3c1930f with NH1 and NH2 at 1.5/3 um, the 400 nA
keeper, the 4.5 x 4.5 um plate and OUT's shield, on the netlist extracted
with RC parasitics. The run ends SIGNOFF OPEN on ``log_slope_max`` alone,
which is on the pending list. The lock, DRC, LVS, extraction, LEF and rebuilt
checks and the five planted faults pass. The report is
``build/signoff/pixel/report.json``.

==========================  ============================  ================  ===============
Row                         Worst (where)                 Limit             Status
==========================  ============================  ================  ===============
``log_slope_min``           77.29 mV/decade (ff)          at least 50       met
``log_slope_max``           92.41 mV/decade (ss)          at most 70        missed, pending
``lambda_ratio_1``          1.16184 nodes (ff, 100 pA)    0.7793 to 1.2988  met
``lambda_ratio_0p1``        0.442214 nodes (ff, 100 pA)   0.3026 to 0.5044  met
``lambda_ratio_1_light``    1.18768 nodes (ff, 1 pA)      0.7793 to 1.2988  met
``lambda_ratio_0p1_light``  0.352048 nodes (ss, 1 pA)     0.3026 to 0.5044  met
``pitch_x``, ``pitch_y``    20 um                         at most 20        met
``fill_factor``             22.6554%                      at least 20       met
``settle``                  219.77 ns (ss)                at most 2000      met
``column_out_low``          0.665965 V (ss)               at least 0.4      met
``column_out_high``         1.12318 V (ff)                at most 1.4       met
``fpn_sigma``               10.632 mV (tt, 40 samples)    at most 15        met (stretch)
==========================  ============================  ================  ===============

``log_slope_max`` is discussed below, and the space constant under "The
ladder". The log slope bench holds VKEEP at AGND, so the keeper does not enter
the dark current. Its per-decade figures are the bench's printed lines in
``build/signoff/pixel/spec/logslope/CORNER/run.log``.

=====================  ======  ======  ======  ===========
Figure                 tt      ss      ff      Limit
=====================  ======  ======  ======  ===========
1 to 10 pA (mV/dec)    77.38   77.41   77.29   50 to 70
10 to 100 pA (mV/dec)  89.77   89.80   89.73   50 to 70
100 pA to 1 nA         92.37   92.41   92.35   50 to 70
1 to 10 nA             91.56   91.57   91.55   50 to 70
Dark current (pA)      0.055   0.055   0.058   (plan) 0.1
=====================  ======  ======  ======  ===========

The cell is 20 x 20 um (rows ``pitch_x`` and ``pitch_y``, at most 20 um), and
``rowsa fill`` reads 22.66% exposed fill on its GDS (row ``fill_factor``, at
least 20%).

At 27 C every decade meets the 50 mV floor, and the three upper decades miss
the 70 mV ceiling, because the kit's models give NV a source slope factor near
1.54 there. Three attempts on that row have reports of their own ("Log slope,
attempt 1: size and model bin of NV, NH1 and NH2", "Log slope, attempt 2: the
bias point" and "Log slope, attempt 3: NV's body connection"). No size, bias
point or body connection tried holds an upper decade under 70 mV, because the
kit's model doubles NV's subthreshold factor from about 0.56 V below threshold
up to threshold (MINV = 0), and the four decades lie inside that band at every
bias. The best design that meets every other row, NV, NH1 and NH2 at 4/2.45 um,
gives 92.27 mV at ss after extraction. We kept NV at 2/4 um, because that 0.14
mV comes with a lowest decade 9 mV higher (86.6 against 77.4 mV), and taking it
would have meant choosing the keeper and the plate again. Shortening NH1 and
NH2 to 1.5/3 um moved no decade by more than 0.05 mV (``make signoff`` at
commits 5aeee4d and 3c1930f). The row stays open on the pending list with these
figures. The dark current is the supply current with no photocurrent, NV's
current plus the junction leakage of NSF and NK, and it stays below a tenth of
the lowest sink. For comparison, the assignment ("Neuromorphic Integrated
Bioelectronics, Homework 2", problem 2) describes four decades of photocurrent
in 300 mV, or 75 mV per decade. That is a figure of the reference document, not
of any bench, and ``rowsa size pixel`` prints it beside its own prediction.

At 85 C the floating base adds 66 to 77 pA of dark current to every node, so
the lowest decades of light are lost, and at ff the two lowest decades fail the
floor at 5.5 and 35 mV.
