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
       ``log_slope_min`` passes (least decade 77.34 mV, at ff, in the whole
       ``make signoff`` run of 2026-12-24). ``log_slope_max`` misses at
       92.41 mV (ss) and stays pending as ``pixel:spec:log_slope_max`` until
       its three attempts are recorded. The device fit and the ladder run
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
     - The settle bench, measured at tt, ss and ff after extraction. It
       belongs to the column settling part and stays pending as
       ``pixel:spec:settle``.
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
   * - A settle bench that starts with the measured row selected forgets the
       kick.
     - Starting from the 1 pA row's own selected operating point, 3 us on the
       10 nA row and back reads -0.009 mV. After a long rest the same read is
       -6.76 mV (``column.sp``, tt, sink).
     - The settle bench starts every measured selection from an operating
       point with that row deselected. Pending as ``pixel:spec:settle``.
   * - The select kick reads as contrast when SEL rises just before sample 1.
     - At uniform 1 pA the output 2 us after SEL rises is 6.76 mV (sink) and
       6.58 mV (base) below its settled value, against the 3 mV limit
       (``kick.sp``, tt). After 5 ms selected it is 0.28 mV.
     - SEL rises before the settling wait ahead of sample 1 and stays high
       until sample 2 is held. This is written for the two-sample readout
       bench and the readout sequence. Pending as
       ``release1:study:two_sample_readout``.
