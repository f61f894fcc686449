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
       ``log_slope_min`` passes (least decade 77.35 mV, at ff, in the whole
       ``make signoff`` run of 2026-12-24). ``log_slope_max`` misses at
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
       In the whole ``make signoff`` run of 2026-12-24 with both drawn
       (600 nA, 2 x 2 um), ``settle`` is met after extraction at 197 to
       202 ns (limit 2000 ns), the worst kick is -3.28 mV (ff) and the 1 pA
       pixel is at most 0.48 mV from its selected operating point 2 us after
       selection (ff). ``tests/test_settle.py`` holds the arithmetic to hand
       cases.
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
       run of 2026-12-24 it was caught by ``spec:lambda_ratio_1`` at 3.40
       nodes (limit 0.7793 to 1.2988), against 1.066 for the design.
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
       whole ``make signoff`` run of 2026-12-24.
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
``studies/keeper`` on the extracted pixel (600 nA and 2 x 2 um).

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
       ``make signoff`` run of 2026-12-24 with NK drawn, the lambda rows read
       1.0661, 1.0665 and 1.0658 and 0.4085, 0.4090 and 0.4080 (tt, ss, ff),
       the same to four places as before NK was drawn, and ``dark_pa`` is
       0.053 to 0.056 pA.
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
       both. DRC and LVS of the pixel with the 2 x 2 um plate pass in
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
       is 2 x 2 um, and the node is 81.2 fF at tt (70.6 fF without the
       plate, from ``studies/keeper/run.py --capacitance``), 1.15 times the
       bare node.

