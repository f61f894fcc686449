Design review
=============

The "Design review of the architecture" found six faults in the plan
before any design work. The plan carries every fix, and no limit was changed.
The table gives each finding with its failing case (figures from that review),
the fix, and the test or run that covers it here. Where that test belongs to a
later part of the work, its row stays on the pending list until the test exists
and passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The compressed lowest decade of the log slope is ngspice's gmin
     - The default gmin of 1e-12 S gives about 30 pA of false dark current
       through the floating-base emitters. The lowest decades then read 9 to
       14 and 45 to 55 mV, so ``log_slope_min`` fails at tt, ss and ff.
     - high
     - ``[spice] options = "gmin=1e-15"`` in the pixel configuration and in
       every run of ``rowsa``. Every decade is held to both slope rows, and
       the log slope bench prints ``dark_pa``.
     - ``tests/test_benches.py::test_gmin`` fails if a rendered bench deck
       lacks ``gmin=1e-15``, ``test_configuration_sets_gmin`` in the same
       file fails if the pixel configuration does, and
       ``tests/test_spice.py::test_gmin_reaches_the_junctions`` fails if a
       run of ``rowsa`` leaves ngspice's default gmin on a junction.
       ``signoff run signoff/pixel.toml`` measures both slope rows after
       extraction at tt, ss and ff.
       ``log_slope_min`` passes (least decade 77.34 mV, in the whole
       ``make signoff`` run at commit 5aeee4d). ``log_slope_max`` misses at
       92.41 mV (ss) and stays pending as ``pixel:spec:log_slope_max``, which
       names the three recorded attempts (doc/attempts) and their best
       figure. The device fit and the ladder run
       with the same gmin: ``tests/test_benches.py::test_gmin`` covers the
       ladder bench, ``test_fit_deck_sets_gmin`` in the same file covers the
       deck of ``rowsa fit``, and ``rowsa ladder`` renders the ladder bench's
       own deck. The fit's source sweep predicts 78.7, 89.9, 92.1 and
       91.6 mV per decade at tt from one nfet at NV's size, within 1.4 mV of
       the extracted pixel, so the compression of the lowest decade is the
       device's and not a leak.
   * - Eight emitters under one PNP marker extract as one transistor
     - One marker over eight emitters extracts as one
       ``pnp_05v5_W3p40L3p40``, so LVS fails on the device count and every
       extracted bench sees one eighth of the detector. Markers 0.4 um apart
       merge after a GDS round trip.
     - high
     - ``rowsa layout pixel`` draws one ``pnp`` marker per emitter, 1.1 um
       apart, in one shared n-well with a contacted base tap ring tied only
       to the BASE pin.
     - LVS in ``signoff run``, which extracts from the GDS and compares
       device counts. ``tests/test_layout.py::test_emitters_one_marker_each``
       fails if the drawing has fewer markers than emitters or two markers
       closer than 0.8 um, and ``test_one_well_holds_every_emitter`` fails
       if the emitters do not share one n-well. The planted faults check the
       flow itself. The opened NH2 north contact must fail ``lvs`` and the
       cut well spacing must fail ``drc``.
   * - Selecting a dim pixel kicks its own node
     - After a long rest OUTBUF floats to about 1.8 V. On selection it pulls
       the node down through NSF's gate, and at 1 pA the output 2 us later is
       6.7 to 8.9 mV below its selected operating point.
     - high
     - Settle is measured against the operating point with the row selected,
       with both orders and both levels. The bench prints ``kick_mv``, and
       NSF is sized against the kick.
     - The settle bench, ``benches/settle.sp``, reads a 1 pA and a 10 nA
       pixel each after a row at either level, every one from an operating
       point with its row deselected, and judges it against the operating
       point with the row selected. It prints ``kick_mv`` beside
       ``settle_ns``. The keeper NK and the node capacitor CN answer the kick.
       In the whole ``make signoff`` run at commit 5aeee4d with both drawn
       (400 nA, 4.5 x 4.5 um), ``settle`` is met after extraction at 216 to
       220 ns (limit 2000 ns), the worst kick is -6.63 mV (ff, from an idle
       column) and the 1 pA pixel is at most 0.46 mV from its selected
       operating point 2 us after selection (tt, after a 1 pA row).
       ``tests/test_settle.py`` holds the arithmetic to hand cases.
   * - Switching VGH inside one readout gives a false contrast at low light
     - At uniform 1 pA a 122 mV VGH step leaves node 3 19.7 mV low 2 us
       later, and a real contrast reaches 59% of its final difference only
       after 1 ms. A bare StrongARM latch compares two inputs at one instant.
     - high
     - Two sampling switches with hold capacitors ahead of the latch. The
       readout waits five time constants at the lowest claimed photocurrent
       (5 ms at 1 pA), and the datasheet states the light floor.
     - The two-sample readout bench at uniform 1 pA, uniform 10 nA and an
       edge. It belongs to the sense amplifier part and stays pending as
       ``release1:study:two_sample_readout`` and
       ``senseamp:spec:offset_systematic``.
   * - The NH1 fault can be undone by the bench
     - If VGH is worked out from the W/L of a ten times wider NH1, Gh/Gv
       returns to 1 and lambda to 1.039, so the fault passes.
     - medium
     - VGH - VGV is written once by ``rowsa size pixel --write`` into the
       design file, and benches only read it. The fault's build redraws and
       re-extracts without a new bias.
     - The ``nh1_width`` fault in ``signoff/pixel.toml`` patches
       ``design/pixel.toml`` to a 20 um NH1 and rebuilds with ``make netlists
       layout``, which keeps the stored VGH. In the whole ``make signoff``
       run at commit 5aeee4d it was caught by ``spec:lambda_ratio_1`` at 3.39
       to 3.40 nodes (limit 0.7793 to 1.2988), against 1.073 to 1.075 for
       the design.
       ``tests/test_size.py::test_wide_nh1_moves_the_bias_but_not_the_bench``
       fails if the rendered ladder bench moves VGH when NH1 is widened,
       and ``test_committed_biases_current`` fails if the stored VGH
       values no longer follow ``design/fit.toml``.
   * - Fast and hot compresses the lowest decades through the floating base
     - At ff and 85 C the base-collector leakage, multiplied by the floating
       base, leaves 5.5 and 35 mV in the two lowest decades.
     - medium
     - None in CI, because 85 C lies outside the locked corners. The case is
       listed for the corner crossings study.
     - The crossings study report, run once outside CI. It stays pending as
       ``release1:study:crossings``.

The checks that closed (column output range, column line settling, RC
extraction with eight PNPs, array labels, emitter area, network settling at
1 nA) need no test of their own. The items not reached, such as the latch
under RC parasitics and the power-up of the floating base, stay with the parts
that build those blocks.

Second review
-------------

A second review of the plan raised three cases. Each was checked with a short
schematic run on the rendered pixel at tt and ss, and all three hold. The
runs and their full tables are in the report "Second review probes". The
column load there is 1 pF with an ideal 2 uA sink.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - Figure (run)
     - What it changes
   * - An ideal sink on the node keeps the phototransistor nearly off and
       hides the slow floating base.
     - With the light drawn from the base instead, a second mode of about
       11 ms appears at 1 pA (8.8 us at 10 nA). After a 122 mV VGH step the
       5 ms wait leaves 0.47 mV at OUT, against 0.39 mV with the sink
       (``network.sp``, tt). The detector's beta is 0.24 at 1 pA and 7.3 at
       10 nA (``beta.sp``, tt).
     - The VGH wait stays 5 ms at 1 pA. The two-sample readout bench draws
       its light from the base, and the wait at higher light is taken from
       base-driven runs. Pending as ``release1:study:two_sample_readout``.
       The settle bench draws its light from the base too, with the base
       current found in the deck for each pixel from its own supply current
       (``beta_1p`` and ``beta_10n`` are printed).
   * - A settle bench that starts with the measured row selected forgets the
       kick.
     - Starting from the 1 pA row's own selected operating point, 3 us on the
       10 nA row and back reads -0.009 mV. After a long rest the same read is
       -6.76 mV (``column.sp``, tt, sink).
     - The settle bench starts every measured selection from an operating
       point with that row deselected (the transient's own initial point, with
       the previous row selected) and takes its final value from an operating
       point with the row selected. ``settle`` is met after extraction in the
       whole ``make signoff`` run at commit 5aeee4d.
   * - The select kick reads as contrast when SEL rises just before sample 1.
     - At uniform 1 pA the output 2 us after SEL rises is 6.76 mV (sink) and
       6.58 mV (base) below its settled value, against the 3 mV limit
       (``kick.sp``, tt). After 5 ms selected it is 0.28 mV.
     - SEL rises before the settling wait ahead of sample 1 and stays high
       until sample 2 is held. This is written for the two-sample readout
       bench and the readout sequence. Pending as
       ``release1:study:two_sample_readout``.

Column readout change
---------------------

The bare pixel misses ``settle`` at 1 pA, so the plan added the keeper NK on
OUTBUF and the node capacitor CN. A review of that change raised three
findings. The keeper current and the plate were then chosen by the study in
``studies/keeper`` on the extracted pixel (first 600 nA and 2 x 2 um, and
after the third review 400 nA and 4.5 x 4.5 um).

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7. The keeper's current flows through AVDD, so benches that read AVDD
       currents misread the network
     - With the keeper on, the 16-pixel ladder read 0.959 instead of 1.066
       at Gh = Gv (tt), and one dark pixel drew 100.55 nA from AVDD against
       0.10 pA with the keeper off.
     - medium
     - The ladder and log slope benches hold VKEEP at AGND and say why in
       the deck. NSF's gate draws no current, so the network's DC state does
       not depend on it.
     - ``tests/test_dark_supply.py::test_dark_supply_current`` fails if a
       dark pixel draws more than 1 pA from AVDD with VKEEP at AGND, and
       checks that the replica at the keeper current draws between 0.5 and 2
       times that current, so the two states are told apart.
       ``test_committed_bench_grounds_vkeep`` fails if a committed ladder or
       log slope deck leaves any pixel's VKEEP off ground. In the whole
       ``make signoff`` run of commit c78fe16 with NK drawn, the lambda rows
       read 1.0661, 1.0665 and 1.0658 and 0.4085, 0.4090 and 0.4080 (tt, ss,
       ff, DC impulse), the same to four places as before NK was drawn. At
       commit 5aeee4d, small-signal at 100 pA, they read 1.0742, 1.0750 and
       1.0735 and 0.4083, 0.4090 and 0.4077, and ``dark_pa`` is 0.053 to
       0.057 pA.
   * - 8. A first MIM (capm) over the transistor rows breaks capm.10, which
       no deck that ``signoff`` runs checks
     - A 10 x 10 um capm over one full-width met1 line passes Magic's full
       deck and the kit's sky130A_mr.drc, while the older sky130A.lydrc
       reports capm.10 twice.
     - medium
     - CN is the second MIM, ``sky130_fd_pr__cap_mim_m3_2`` (met4 bottom
       plate on AGND, met5 on NODE), for which no straddle rule is published.
       No capm shape is drawn.
     - ``tests/test_gds.py::test_plate_is_the_second_mim_only`` builds the
       pixel with a plate in Magic and fails if its GDS holds any 89/44
       (capm) shape or no 97/44 (capm2) shape, and
       ``test_bare_pixel_has_no_mim`` holds a pixel without a plate free of
       both. DRC and LVS of the pixel with the 4.5 x 4.5 um plate pass in
       ``signoff run``.
   * - 9. The contrast-mode wait was scaled from capacitance and covers three
       time constants, not five
     - With a 10 x 10 um MIM the node's time constant at 1 pA is 7.1 to
       7.4 ms, 5.4 times the bare node and not 4.5, so a light floor worked
       out from the plan would be 1.6 times optimistic.
     - low
     - The wait and the light floor come from the simulated time constant of
       the pixel as built, or from the residual in mV.
     - Not built yet. The two-sample readout bench and the datasheet's light
       floor belong to the sense amplifier part, and the rule is written into
       the pending row ``release1:study:two_sample_readout``. The plate chosen
       is 4.5 x 4.5 um, and the node is 115.6 fF at tt (70.8 fF without the
       plate, from ``studies/keeper/run.py --capacitance``), 1.63 times the
       bare node. Its time constant at 1 pA is 3.33 ms at tt and 3.66 ms at
       ss, simulated on the extracted pixel.


Review of the landed pixel and array
------------------------------------

A third review read the landed pixel, its readout and the 4 x 4 array, and ran
short probes on the extracted netlists. Beside it, a random draw of layout
faults was run. The review found three faults in the design (10 to 12), the
draw one in the flow (item 4 below), and the review's issue added the keeper's
power (item 3 below). The specification gained the two
``..._light`` rows at 1 pA and 10 nA, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10. A dim pixel read after an idle column misses ``settle``
     - With every row off, the 2 uA column bias pulls OUT to 0 V. Selecting
       a 1 pA pixel swings OUT by about 1 V, and the 0.171 fF between NODE
       and OUT put that swing into the node. The output was still 2.24 mV
       (tt), 1.85 mV (ss) and 2.71 mV (ff) off 2 us after selection and at
       4 us. The bench only ever selected a row after another selected row.
     - high
     - An AGND met2 strip between OUT's track and the emitters brings
       NODE-OUT from 0.171 to 0.0066 fF (``signoff extract``). The settle
       bench reads a 1 pA and a 10 nA pixel from an idle column whose sink
       has held OUT at 0 V with every row off. The keeper study was run again
       with these cases, which moved the choice to 400 nA and a 4.5 x 4.5 um
       plate (item 3 below).
     - The idle-column cases of the settle bench, after extraction at tt, ss
       and ff in ``signoff run``. In the whole ``make signoff`` run at commit
       fe8c111 (2 x 2 um plate, shield drawn) the 1 pA idle case read +0.24,
       +0.22 and +0.47 mV at 2 us, and at commit 5aeee4d (4.5 x 4.5 um)
       +0.05, -0.02 and +0.19 mV, with ``settle`` met at 216 to 220 ns.
       Before the shield the same bench read +2.16, +1.84 and +2.76 mV and
       ``settle`` failed (``make signoff`` at commit c55433c).
       ``tests/test_settle.py::test_idle_columns_start_with_every_row_off``
       and ``test_idle_columns_in_ngspice`` hold the deck,
       ``test_latest_case_is_picked_with_an_idle_column`` and
       ``test_idle_column_that_never_settles_fails_the_row`` the arithmetic,
       and ``tests/test_layout.py::test_out_track_shielded_from_the_emitters``
       fails if the strip is missing or off its 0.14 um space. In the 4 x 4
       array each inner node still couples 0.047 fF to the east neighbour's
       column, through that pixel's WEST wiring under its OUT track, where no
       strip fits ("The retina pixel", "Column coupling").
   * - 11. A fixed VGH - VGV is no fixed Gh/Gv at the dim end
     - The small-signal 16-node ladder on the extracted pixel read 0.408 at
       100 pA and 0.411 at 10 nA at Gh = 0.1 Gv, but 0.255 at 1 pA, under the
       0.3026 floor. The bench read 100 pA only, with an impulse ten times
       the background, and ngspice's transient fallback could land the 1 pA
       operating point off its DC state (0.94 read as 0.48).
     - high
     - The ladder bench takes ``{background}`` on every node and a 1 A AC
       source at node 8 read at 0 Hz, so the figure does not depend on the
       impulse. The deck turns the transient fallback off and makes any
       failed operating point an ngspice error, so a run gives no figure
       rather than a wrong one. ``rowsa fit`` measures NV's source
       conductance and NH's conductance at zero drain-source voltage at each
       decade of light, and the tool predicts lambda per light level from
       them. A short study found the cause in the kit's model: at the 1 pA
       node NH carries about 26 fA, where its local kappa rises from 0.56 to
       0.96, while leakage, the emitters and gmin move the figure by under
       0.002 nodes. Three attempts are recorded ("Space constant at the dim
       end, attempt 1: VGH centred on the light range", "Space constant at
       the dim end, attempt 2: shorter NH1 and NH2" and "Space constant at
       the dim end, attempt 3: split couplings on VGV"). The first two meet
       the row after extraction and the third on the schematic, and the
       second is kept, with the widest margin (8.6% against 4.1% and 3.1%): NH1 and NH2 at
       1.5/3 um with the stored biases.
     - ``signoff run`` measures all four lambda rows after extraction at tt,
       ss and ff at 1 pA, 100 pA and 10 nA. With the 2/4 um couplings at
       commit 5aeee4d ``lambda_ratio_0p1_light`` read 0.2551 at ff. With the
       1.5/3 um couplings at commit 801ef5e every lambda row is met, the Gh =
       0.1 Gv rows at 0.352 to 0.442 nodes and the Gh = Gv rows at 1.039 to
       1.188, the least margin 8.6% (Gh = Gv, 1 pA, ff). The predictions per
       light level meet the extracted figures within 2%, held by
       ``tests/test_ladder.py::test_predictions_meet_the_extracted_ladder``.
       ``test_case_converges_only_by_the_fallback`` runs a case that only the
       fallback solves and requires an error and no figure,
       ``test_deck_refuses_the_transient_fallback_before_its_first_analysis``
       holds the deck to it, and ``test_small_signal_against_dc_sweep``
       checks the AC figure against a DC sweep of the impulse (within 0.1%).
   * - 12. The log slope is per decade of emitter current, not of light
     - With the light drawn from BASE the decades read 95.3, 120.9, 120.0 and
       107.1 mV, and 10 nA of light at ss gives 139 nA of emitter current.
     - medium
     - The specification's bench keeps the node sink. The datasheet is to
       give the slope and the light range per decade of light beside it.
     - Not built yet. The datasheet is pending as
       ``release1:view:datasheet``, and its base-light table belongs there.
   * - Item 4 (random draw). Magic's GDS-write errors are lost
     - The layout Tcl printed Magic's feedback with ``feedback why $i``,
       which Magic 8.3 rejects, so "CIF error in cell pixel, layer CONT: no
       room for contacts in area!" vanished and the cut was dropped. One of
       several cuts on a net then passes DRC and LVS.
     - high
     - The Tcl reads every feedback entry back with ``feedback save``,
       prints it with its place, and exits 1. ``make layout`` and ``make
       views`` check every Magic log with ``python -m rowsa.layout.magiclog``
       and fail on a CIF or GDS error, and on a missing or empty log.
     - ``tests/test_magic_log.py::test_narrowed_contact_fails_make_layout``
       applies ``tests/faults/base_contact_narrow.patch`` (one of the base
       tap ring's two contact strips narrowed to 0.08 um, which passed
       ``signoff``'s DRC and LVS) to a copy and requires ``make layout`` to
       fail with the CIF message. The same patch is a ``[[fault]]`` of the
       pixel configuration, caught in every ``signoff run``. The other tests
       in the file hold the log check to clean, missing, empty and bad logs.
   * - Item 3. The keeper study never weighed power
     - The study took the smallest plate that held the margins. 600 nA is
       1.98 uW in every pixel all the time (8.1 mW for 64 x 64), while larger
       plates held the margins at a fraction of the current.
     - medium
     - The study prints the static power per pixel and the node's time
       constant at 1 pA for every point that holds the margins, and takes
       the least product of the two among the points whose neighbours hold
       them too. It chose 4.5 x 4.5 um at 400 nA, 1.32 uW and 3.66 ms (ss).
     - The study report ("Keeper current and node capacitor", "Choice"),
       grid run at commit fe8c111. ``tests/test_keeper_study.py`` holds the
       rule to hand cases in both orders, the power and time constant to a
       hand calculation, and a missing figure to a failure.

The crossings probe, which found a dark current from the floating base at ff
above about 60 C and a ``lambda_ratio_0p1`` that drifts with temperature,
belongs to the corner crossings study (``release1:study:crossings``) and the
bias generator.

Sense amplifier benches
-----------------------

The plan's review (finding 4) asks two things of the sense amplifier's offset
bench. Both are built into ``benches/offset.sp`` and held by tests in
``tests/test_senseamp.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Asked
     - Covered by
   * - Kickback, hysteresis and injection are in the offset figure, so the
       decisions run back to back through the real reset and sampling
     - The bench is one clocked transient: every bisection step samples
       both levels through NS1 and NS2, resets and decides, after two
       decisions that are not counted. ``test_offset_deck_is_one_transient``
       holds the deck to that. On a behavioural stand-in comparator,
       ``test_kick_before_the_decision_is_in_the_figure`` reads a 2 mV kick
       as -2 mV and ``test_previous_decision_reaches_the_figure`` shows a
       threshold that follows the previous decision. An early design whose
       TAIL floated in reset read 3.28 mV in the bench
       (``test_floating_tail_fails_the_row``), and
       ``test_first_decision_is_not_counted`` shows that counting the first
       decision after the operating point would have hidden it.
   * - One mismatch sample is kept across the bisection steps
     - A run is one sample, and the bisection changes only the input
       difference inside the transient. ``test_bisection_keeps_the_sample``
       reads -0.97 mV at tt_mm seed 7, and two separate runs with the
       difference fixed 0.5 mV either side of it decide opposite ways.
       ``offset_sigma`` over 40 fixed-seed samples in ``signoff run
       signoff/senseamp.toml`` (3.10 mV at 0.4 V and 2.80 mV at 1.4 V,
       commit 7d14c48) uses the same bench.
