The column sense amplifier
==========================

The sense amplifier tells which of two samples of one column output is higher.
The readout takes the first sample with VGH at one space constant, changes VGH,
waits for the network to settle and takes the second, so the first sample must
be held while the second is taken. Each sample goes through an nfet switch onto
its own hold capacitor, and a clocked StrongARM latch with a PMOS input pair
compares the two holds. The pair is PMOS because the column output sits at 0.4
to 1.4 V, too low for an NMOS pair on these thresholds. Every device is a
g5v0d10v5 device at 3.3 V, and the holds are the second MIM
(sky130_fd_pr__cap_mim_m3_2), as in the pixel.

We limit the tail current with a mirror. With only a clocked switch as the tail,
the pair sees about 2.9 V of gate drive at a 0.4 V input, its gain falls below
one and the latch devices set the offset. The reference current comes in on
IREF into a diode-connected pfet (PREF) inside the block, and the tail device
(PTAIL) is that device repeated five times, under the clocked switch PCLK.

Operation
---------

While RESET is high the latch is reset: NR1 to NR4 hold OUTP, OUTN, XP and XN at
AGND, PCLK is off, and NR5 holds TAIL at AGND. S1 and S2 may be pulsed in any
order during reset to sample COL onto HOLD1 and HOLD2. When RESET falls, PCLK
turns on, PTAIL charges TAIL, and the pair steers the tail current into XP and
XN. Once X reaches the threshold of the latch pfets the outputs rise, the latch
nfets turn on and the cross-coupled pair regenerates. OUTP goes high when HOLD1
is below HOLD2, and OUTN when HOLD1 is above HOLD2. No current flows once the
latch has decided.

Two schematic probes shaped the tail. In the first version the clocked switch
sat between the mirror and TAIL, and nothing held TAIL in reset. TAIL then
floated while the holds sampled, and coupled the second hold's sampling into the
first hold through the pair's gates. The offset bench reads 3.28 mV of
systematic offset on that version at tt and 0.4 V, past the 3 mV limit, and
within the bisection's last step once TAIL is held at AGND in reset (the early
design is kept in ``tests/cases/senseamp_floating_tail.spice`` for the bench's
tests). The mirror's drain still charged to AVDD during reset, though, and
dumped that charge into TAIL when the switch closed, so the pair again saw a
switch-like tail at 0.4 V (20.9 mV sigma over 12 samples with a 24 / 1 um pair).
Moving the mirror under the switch halved that (10.7 mV on the same sizes). In
the committed design TAIL no longer floats without NR5, and NR5 is kept so that
TAIL has a defined level in reset.

========  ====  ===========================================
Port      Dir   Notes
========  ====  ===========================================
COL       in    column output, 0.4 to 1.4 V
S1, S2    in    sampling clocks, high to track COL
RESET     in    high resets the latch, low lets it decide
IREF      in    40 uA drawn out of the block's reference pfet
OUTP      out   high when HOLD1 is below HOLD2
OUTN      out   high when HOLD1 is above HOLD2
AVDD      -     3.3 V, also the pfets' n-well
AGND      -     ground and substrate
========  ====  ===========================================

Devices
-------

Every size is written in ``design/senseamp.toml`` by ``rowsa size senseamp
--write`` and nowhere else. ``cells/senseamp.spice`` is rendered from it.

==========  ==============  =====================  ===========================
Device      Type            W / L (um), fingers    Connection (D, G, S)
==========  ==============  =====================  ===========================
NS1, NS2    nfet_g5v0d10v5  1 / 0.5, 1             COL, S1 or S2, HOLD1 or HOLD2
CH1, CH2    cap_mim_m3_2    11 x 11 (242 fF)       top HOLD1 or HOLD2, bottom AGND
PREF        pfet_g5v0d10v5  4 / 1, 2               IREF, IREF, AVDD
PCLK        pfet_g5v0d10v5  20 / 0.5, 4            TAILM, RESET, AVDD
PTAIL       pfet_g5v0d10v5  20 / 1, 10             TAIL, IREF, TAILM
PIN1, PIN2  pfet_g5v0d10v5  40 / 1, 5              XP or XN, HOLD1 or HOLD2, TAIL
PL1, PL2    pfet_g5v0d10v5  10 / 1, 2              OUTP or OUTN, the other output, XP or XN
NL1, NL2    nfet_g5v0d10v5  5 / 1, 2               OUTP or OUTN, the other output, AGND
NR1-NR5     nfet_g5v0d10v5  1 / 0.5, 1             OUTP, OUTN, XP, XN, TAIL; RESET; AGND
==========  ==============  =====================  ===========================

The pfets' bulk is AVDD and the nfets' bulk is AGND. Mirror ratio and reference
are ``tail.ratio`` (5) and ``tail.reference_ua`` (40), so the tail is 200 uA on
paper. With the pair at a 0.4 V input TAIL sits at 2.02 V, which leaves PTAIL
short of headroom, and the sizing run's operating point gives 156 uA.

Sizing
------

``rowsa size senseamp --resolve-mv 10 --load-ff 50`` sizes the pair from
Pelgrom's law. The pair's own share of the offset sigma is held to 3 mV, so its
area is (A_VT / 3 mV)^2, taken up to whole 8 um fingers at L = 1 um. A_VT is the
coefficient of a pair's threshold difference, measured by ``rowsa.mismatch``
from the kit's Monte Carlo with fixed seeds (60 pairs at each of three sizes,
tt_mm section). It gives 17.11 mV um for a pfet pair and 11.88 mV um for an
nfet pair, which is the kit's own per-device figure (12 and 8.2 mV um in its
model files) times the square root of 2. At 17.11 mV um the pair needs
32.5 um2, just over four fingers, so it takes five (40 um). A design written
first with the kit file's figure (16.97 mV um, exactly 32 um2) had four.

The latch devices scale with the pair (PL a quarter and NL an eighth of its
width). Their mismatch is referred to the input through the gain from the input
to X, which is twice the latch pfet's threshold (as a magnitude) over the pair's
effective overdrive 2 I / gm. The command runs one ngspice operating point at tt (the tail as drawn
into the pair at 0.4 V, a latch pfet and nfet at half the tail current, and a
closed switch) for gm, the gate capacitance and the thresholds.

The resolve time is the sum of three parts. The tail first charges the pair's
sources from ground to their operating point. The outputs then rise to the
latch nfets' threshold at half the tail current, and because X and TAIL rise
with them, that current also charges the gate capacitance of the pair and of
the latch pfets. Last, the latch regenerates from the integrated difference to
half the supply with the time constant C/gm, where C is the load plus the gates
of the other side's latch, and gm is that of one latch pfet and nfet together.

The hold is the largest of three bounds, rounded up to a square plate in 0.5 um
steps. kT/C of the two samples' difference must stay under 0.3 mV (92 fF), one
switch's pedestal under 10 mV (154 fF), and the hold must be at least 3.5 times
the pair's gate capacitance (223 fF), because the pair's gates throw the tail's
rise back onto the holds at every decision. These give the 11 x 11 um plate.

The command prints the speed against offset table for the pair at L = 1 um,
with the latch scaled beside it. This is the table of the committed design
(ngspice 45, tt, 0.4 V):

======  ==========  =========  ==========  ==========  =========  ============
W (um)  area (um2)  pair (mV)  latch (mV)  sigma (mV)  C/gm (ps)  resolve (ns)
======  ==========  =========  ==========  ==========  =========  ============
8       8           6.05       2.56        6.57        149        2.35
16      16          4.28       1.81        4.65        149        2.76
24      24          3.49       1.48        3.79        149        3.19
32      32          3.02       1.28        3.29        149        3.64
40      40          2.71       1.15        2.94        149        4.08
48      48          2.47       1.05        2.68        149        4.53
64      64          2.14       0.91        2.32        149        5.44
======  ==========  =========  ==========  ==========  =========  ============

The chosen row is 40 um. Its predicted sigma (2.94 mV) is 5% under the 3.10 mV
measured over 40 samples at 0.4 V, and its predicted resolve time (4.08 ns) is
0.92 of the 4.42 ns measured at tt. On the earlier 32 um design the estimate
read 0.84 of the transient, and most of the shortfall was in the
regeneration, which took about 1 ns in the transient against the 0.53 ns of
3.4 C/gm.

Layout
------

``rowsa layout senseamp | magic -dnull -noconsole`` draws the block from
``design/senseamp.toml`` (``rowsa/layout/senseamp.py``), and ``make layout``
writes ``build/mag/senseamp.mag`` and ``build/gds/senseamp.gds``. The cell is
40 x 65.01 um. That is two column pitches of the array (20 um each), so two
amplifiers share one 40 um slot, stacked one above the other. The amplifier of
the even column (0, 2, ...) sits in the lower place and that of the odd column
in the upper one.

The rows are stacked bottom up as follows, each centred on the cell's vertical
centre line:

=========  ====================================  ========================
Row        Devices                               Fingers (um)
=========  ====================================  ========================
latch_n    NR3, NR1, NL1, NR5, NL2, NR2, NR4     NL 2 x 2.5, NR5 2 x 0.5
latch_p    PL1, PL2                              2 x 5
tail       PREF, then PTAIL and PCLK             all 2 um wide
pair_low   dummy, PIN1, PIN2, PIN2, PIN1, dummy  2-finger units of 5 um
pair_high  dummy, PIN2, PIN1, PIN1, PIN2, dummy  2-finger units of 5 um
sampling   NS1, NS2 sharing COL                  1 x 1
=========  ====================================  ========================

The two holds sit side by side on top, HOLD1 left and HOLD2 right, each an
11 x 11 um second-MIM plate on a met4 bottom plate tied to AGND. Each top plate
is taken in met5 to a stack 1.8 um from the centre line, and down to a met2
vertical. The n-well holds the latch pfets, the tail and both pair rows, with
an N tap rail under the lower pair row and another over the upper one. P tap rails run along the bottom edge and
between the n-well and the sampling switches.

Each row reaches met1 tracks beside it, its diffusion contacts on one side and
its gates on the other, and met2 verticals join the tracks of a net. The left
and right halves of the latch rows and the sampling row are mirror images,
and XP and XN, OUTP and OUTN, and HOLD1 and HOLD2 each have their verticals at
mirrored positions over the same height. The input pair is common-centroid
(ABBA in the lower row and BAAB in the upper one), and every PIN1 finger has a
PIN2 finger at the same height. The dummies at the row ends have gate, source
and drain on TAIL, so LVS drops them. The PIN fingers are 5 um instead of the
schematic's 8 um, because the pair needs a multiple of 8 fingers for two units
a row, and LVS compares the total width. The tail row folds PTAIL and PCLK to
the reference's 2 um finger, so the mirror is PREF repeated.

The track order was set by the extraction. In the first drawing the dummies'
gate track ran beside HOLD2 in both pair rows, TAIL coupled 1 fF more into
HOLD2 than into HOLD1, XP ran beside a tap rail twice, and RESET ran beside
OUTN. The offset bench read 5.9 to 7.2 mV of systematic offset on that
drawing, because the tail rises by about 2 V at every decision. We moved the
dummy track between the two hold tracks in each row, swapped XP and XN in the
upper row, put RESET between OUTN and OUTP, and added an AGND track under the
latch nfets. Now the extracted coupling of each differential net to every
other net agrees with its partner's within 0.5 fF (S1 and S2 to AGND differ by
1.7 fF, which no decision sees).

S1 and S2 are met1 lines across the cell under the sampling row, labelled at
both ends so that abutted amplifiers share them. They are kept apart from the
hold tracks by the P tap rail and the n-well edge, and they cross each hold's
vertical once. Such a crossing couples in equal and opposite steps at the
rising and falling edges, so it leaves no net charge on a hold. RESET reaches
the reset nfets and PCLK on their own tracks, where it sees XP and XN, and
OUTP and OUTN, on equal lengths. COL leaves at the top edge between the two
hold stacks, and RESET, IREF, OUTP and OUTN leave at the bottom edge on met2.
AVDD and AGND run in met2 along both side edges.

Speed against offset after extraction
-------------------------------------

We drew, extracted and measured the block at three more pair widths, with the
latch scaled beside the pair as in the tool's table and the holds unchanged.
Each row below is ``signoff run signoff/senseamp.toml --only drc,lvs,pex,spec``
on a copy of commit e0abf61 with only ``design/senseamp.toml`` changed (the
40 um row is the committed design at 4559b31). Every layout passes DRC and LVS,
and every figure is at tt and 0.4 V.

======  ===========  ===============  ================  =================  ==================  ===================
W (um)  wiring (fF)  systematic (mV)  sigma, tool (mV)  sigma, bench (mV)  resolve, tool (ns)  resolve, bench (ns)
======  ===========  ===============  ================  =================  ==================  ===================
24      266.4        -2.45            3.79              5.80               3.19                5.58
32      285.6        -1.73            3.29              4.08               3.64                5.61
40      304.8        -1.22            2.94              2.88               4.08                5.79
48      314.1        -2.37            2.68              2.82               4.53                6.07
======  ===========  ===============  ================  =================  ==================  ===================

The tool's sigma holds within 20% from 32 um up, and reads 35% low at 24 um.
We have not traced that miss yet. The tool's resolve time is 25 to 43% short
at every width, mostly because it counts no wiring (on the schematic it read
0.92 of the bench at 40 um). Both misses are listed as ``prediction:`` rows in
``signoff/pending``. Note that the measured resolve time moves by only 0.5 ns
from 24 to 48 um, which suggests that the wiring and the tail set it rather
than the pair.

Testbenches
-----------

Both benches are rendered from templates by ``rowsa bench offset`` and ``rowsa
bench resolve``. They share one 40 ns cycle, with S1 high from 1 to 9 ns, S2
from 12 to 20 ns and RESET low from 21 to 38 ns. COL moves between the two
samples while both switches are open. Both switches are closed in the initial
operating point, so that no hold floats there.

The offset bench drives COL to ``{vcm}`` plus half a difference D for the first
sample and ``{vcm}`` minus half of D for the second. D is the voltage of a 1 F
state capacitor. In a window after each decision (33 to 37 ns) a behavioural
current moves the state by the cycle's step, up when OUTP has won and down when
OUTN has won. The steps halve from 32 mV, so after fourteen decisions the state
is the offset within 0.004 mV, and the deck prints it as ``offset_mv``. The
decisions run back to back in one transient through the real reset and
sampling, so the kickback onto the holds, the switches' injection and whatever
one decision leaves for the next are all in the figure. Because it is one run,
it also keeps one mismatch sample for every step. The decision is read long
after the latch has resolved, so a step is never taken on a half-made decision.

Two decisions at D = 0 run ahead of the bisection and are not counted. The
first decision after the operating point follows no other, so it misses what
one cycle leaves for the next. On the floating-tail design above, a bisection
that counted it went the wrong way at its first step and read 0.0001 mV instead
of 3.28 mV.

At a 0.4 V input the holds rise by about 0.55 V while the latch decides (0.31 V
at 1.4 V), common to both, and each switch leaves a pedestal of -9.5 mV (-6.9
mV at 1.4 V) that the other branch matches.

The resolve bench samples ``{vin}`` of one sign, then the other, into ``{cload}``
on each output, and times each decision from the falling RESET to the outputs
being half the supply apart. It prints ``resolve_ns`` for the slower sign.

Results
-------

These figures are from ``signoff run signoff/senseamp.toml`` at commit 4559b31,
on the netlist that Magic extracts from the layout with wiring R and C
(304.8 fF of wiring). DRC, LVS with device sizes and the LEF checks pass.
Mismatch is sampled at tt only, over 40 fixed-seed samples.

==================  =====  =========  =========  =========  =============
Row                 VCM    tt         ss         ff         Limit
==================  =====  =========  =========  =========  =============
offset_systematic   0.4 V  -1.22      -1.30      -1.14      -3 to 3 mV
offset_systematic   1.4 V  -0.20      -0.23      -0.18      -3 to 3 mV
offset_sigma        0.4 V  2.88                             10 mV
offset_sigma        1.4 V  2.64                             10 mV
resolve             0.4 V  5.79       6.04       5.56       5 ns
resolve             1.4 V  6.78       7.09       6.51       5 ns
==================  =====  =========  =========  =========  =============

The systematic offset is met with 1.7 mV to spare, and it is largest at the
low end of the column range, which is also where the holds rise the most while the latch
decides. The resolve time misses its 5 ns stretch limit at every corner. On
the schematic it read 4.42 to 4.97 ns (commit 7d14c48), so the wiring costs
1.2 to 2.1 ns. We have not resized the tail or the latch for it yet, and the
row is listed under ``stretch:*`` in ``signoff/pending``.

Two planted faults are caught in the same run:

================================  =====================================  =====================
Patch in ``tests/faults/``        Fault                                  Caught by
================================  =====================================  =====================
``senseamp_input.patch``          PIN1 48 um against PIN2's 40 um,       ``offset_systematic``
                                  drawn and netlisted
``senseamp_hold_small.patch``     HOLD2 drawn 10 x 11 um against         ``lvs``
                                  HOLD1's 11 x 11 um
================================  =====================================  =====================

The wider PIN1 moves the systematic offset after extraction to the figures
below. The smaller hold is caught before any simulation, because LVS compares
the MIM's area (121 um2 in the schematic against 110 um2 in the layout).

=====  =========  =========  =========
VCM    tt (mV)    ss (mV)    ff (mV)
=====  =========  =========  =========
0.4 V  -10.23     -7.74      -13.02
1.4 V  -17.41     -14.43     -20.80
=====  =========  =========  =========
