# Second review probes

These are short schematic runs that check the three cases of the issue "Cases from a second review of the plan" on the real pixel netlist (`rowsa netlist pixel`), with the supply and biases read from `design/pixel.toml` (AVDD 3.3 V, VGV 3.0 V, VGH 3.0 V) and passed to every deck through the `design.spice` include that `run.py` writes beside it. The select levels are AVDD, VGV and VGH each have their own source, and the emitters of `beta.sp` follow `detector.emitters`. The decks hold each pixel's VKEEP at AGND, so the keeper NK is off, but the node capacitor CN of the design file is in the rendered netlist. The figures below were made on the bare pixel, before NK and CN existed, and a rerun now gives a larger node. Every deck uses the kit's combined library with `gmin=1e-15`, one thread, and no random elements. Each column carries 1 pF and an ideal 2 uA sink. This is a study load, not the kit nfet mirror the column bench will use.

Light is applied in two ways. A "sink" pixel has an ideal current source from NODE to AGND, as in the log slope bench. A "base" pixel has the current drawn from BASE to AGND instead, sized from the measured beta so that the emitters carry exactly 1 pA or 10 nA. The second way is closer to the real detector, because the photocurrent is collected at the base-collector junction and the phototransistor actually conducts.

```
.venv/bin/python studies/review2/run.py              # tt, about 20 s on two cores or more
.venv/bin/python studies/review2/run.py --corner ss
.venv/bin/python studies/review2/run.py column --corner ff
```

Each deck runs in its own folder `build/runs/review2-<deck>-<corner>`, and its figures are written to `results.txt` there. The `--reuse` option recomputes the figures from the stored waveforms. A single deck at a new corner runs `beta.sp` there first, because the other decks take their base drive from it.

| Include | Written from |
|---|---|
| `kit.spice` | the kit's combined library at the corner |
| `pixel.spice` | `rowsa.netlist.pixel_netlist` of the design file |
| `design.spice` | `.param avdd vgv vgh` from `supply.avdd`, `bias.vgv` and `bias.vgh_r1` (the Gh = Gv bias) |
| `detector.spice` | the emitter lines of the rendered pixel, as a `detector` subcircuit for `beta.sp` |
| `drive.spice` | the base drives `ib1p` and `ib10n` from `beta.sp` at the same corner |
| `row.spice` | a copy of `row.spice` here |

| Deck | What it runs |
|---|---|
| `beta.sp` | emitter held at the sink pixel's node voltage, base current found by 36 bisection steps per level |
| `column.sp` | two pixels (1 pA and 10 nA) on one column, selected in turn |
| `kick.sp` | two rows of five pixels on five columns at uniform light, the first row selected at 1 us after a long rest on the second |
| `network.sp` | the same rows with the first held selected and VGH stepped down 122 mV (Gh = Gv to Gh = 0.1 Gv) at 1 us |

The second row in `kick.sp` matters. Without a selected row, the 2 uA sinks pull the columns below ground and NSEL conducts with SEL low, which hides most of the kick.

## Detector beta

| Emitter current | beta (tt) | beta (ss) | Base drive (tt) |
|---|---|---|---|
| 1 pA | 0.237 | 0.237 | 0.809 pA |
| 10 nA | 7.35 | 8.19 | 1.198 nA |

These figures come from `run.py beta` at tt and ss. At 1 pA the beta is below 1, so most of the emitter current is the base drive itself. The floating-base emitter carries 27 fA with no drive (`beta.sp` tt). The base-driven node sits 0.78 mV above the sink-driven one at 1 pA (`beta.sp` tt), because the sink pixel's NV also carries that dark current.

## Column output

With its row selected, the column output of each pixel in `column.sp` sits at the following operating points (`out_1p_sink` to `out_10n_base`).

| Run | Folder | 1 pA sink | 1 pA base | 10 nA sink | 10 nA base |
|---|---|---|---|---|---|
| `run.py column` (tt) | `review2-column-tt` | 1.049 V | 1.050 V | 0.758 V | 0.758 V |
| `run.py column --corner ss` | `review2-column-ss` | 0.968 V | 0.968 V | 0.678 V | 0.678 V |
| `run.py column --corner ff` | `review2-column-ff` | 1.133 V | 1.133 V | 0.839 V | 0.839 V |

Over the three corners the output spans 0.678 to 1.133 V. This is the range of 0.68 to 1.13 V given in "The retina pixel", section "Sizes and biases", to two decimals. The base drive lifts the 1 pA output by less than 1 mV, and at 10 nA the two ways of applying light give the same output.

## Case 1: base drive and the floating base

We stepped the node twice: by the select kick (`kick.sp`) and by the VGH step of the network (`network.sp`). We then fitted the main decay of node 3 and the slow decay of its base. The residue is the column output (OUT) of node 3 measured against its operating point, 5 ms after the step at 1 pA and 5 us after it at 10 nA.

| Run | Light | Node tau | Base tau | OUT 2 us after | OUT residue | OUT within 0.3 mV after |
|---|---|---|---|---|---|---|
| `network.sp` tt | 1 pA sink | 1.26 ms | none | -16.69 mV | -0.39 mV | 5.4 ms |
| `network.sp` tt | 1 pA base | 1.18 ms | 10.9 ms | -16.10 mV | -0.47 mV | 6.5 ms |
| `network.sp` tt | 10 nA sink | 0.35 us | none | -0.15 mV | 0.00 mV | 1.7 us |
| `network.sp` tt | 10 nA base | 0.30 us | 8.8 us | -0.45 mV | -0.31 mV | 5.4 us |
| `network.sp` ss | 1 pA base | 1.26 ms | 11.5 ms | -14.72 mV | -0.50 mV | 6.5 ms |
| `network.sp` ss | 10 nA base | 0.29 us | 11.1 us | -0.39 mV | -0.29 mV | 4.5 us |
| `kick.sp` tt | 1 pA sink | 1.54 ms | none | -6.76 mV | -0.28 mV | 4.9 ms |
| `kick.sp` tt | 1 pA base | 1.40 ms | 10.1 ms | -6.58 mV | -0.28 mV | 4.9 ms |
| `kick.sp` tt | 10 nA base | 0.31 us | 8.8 us | -0.06 mV | -0.04 mV | 0.7 us |
| `kick.sp` ss | 1 pA base | 1.49 ms | 12.5 ms | -6.02 mV | -0.31 mV | 5.1 ms |
| `kick.sp` ss | 10 nA base | 0.31 us | 11.2 us | -0.05 mV | -0.03 mV | 0.7 us |

The node tau is fitted over 0.3 to 2 ms (1 pA) or 0.2 to 1 us (10 nA) after the step. The base tau is fitted over 10 to 30 ms or 10 to 40 us. A sink pixel has no base tau because its base is driven only by leakage and is still 0.07 mV from its operating point at the end of the 40 ms run (`network.sp` tt).

**The case holds.** With the sink on the node, the floating base takes no part in the response. With base drive, a second mode appears, with a time constant of about 10 to 13 ms at 1 pA and 9 to 11 us at 10 nA (the table above, both decks at tt and ss). Its amplitude at the node is small, a few percent of the step. The main decay is slightly faster with base drive (1.18 against 1.26 ms in `network.sp` tt), so 5 ms is still about four main time constants. After the 122 mV VGH step, the 5 ms wait leaves 0.47 mV at OUT with base drive against 0.39 mV with the sink (`network.sp` tt). Reaching 0.3 mV takes 6.5 ms against 5.4 ms. The slow mode matters more at 10 nA, where 0.3 mV takes 5.4 us against 1.7 us (`network.sp` tt).

## Case 2: settle bench memory

`column.sp` puts a 1 pA and a 10 nA pixel on one column. Order (a) starts from the operating point with the 1 pA row selected, selects the 10 nA row for 3 us, and returns. Order (b) starts from the operating point with the 10 nA row selected, so the 1 pA row has been deselected for a long time, and then selects the 1 pA row. Both read OUT 2 us after the 1 pA row is selected, against the operating point with that row selected.

| Run | Light | (a) after 3 us away | (b) after a long rest |
|---|---|---|---|
| `column.sp` tt | sink | -0.009 mV | -6.76 mV |
| `column.sp` tt | base | -0.010 mV | -6.58 mV |
| `column.sp` ss | sink | -0.008 mV | -6.17 mV |
| `column.sp` ss | base | -0.009 mV | -6.03 mV |

The 10 nA pixel after a long rest reads -0.03 mV (sink) and -0.06 mV (base) in `column.sp` tt.

**The case holds.** Three microseconds away from the row is too short for OUTBUF to float up, so order (a) shows no kick and passes the 1 mV `settle` limit. Order (b) shows the full kick and fails it. A settle bench that starts from the measured row's own selected operating point therefore hides the kick described in the plan's section on column readout.

## Case 3: select kick as contrast

This uses `kick.sp` at uniform 1 pA. The first sample is OUT 2 us after SEL rises, and the second is the operating point with the row kept selected (the transient agrees with it within 0.015 mV at the end of the 40 ms run in `kick.sp` at tt and ss).

| Run | Light | Sample 1 minus settled | After 5 ms selected | Within 1 mV after |
|---|---|---|---|---|
| `kick.sp` tt | 1 pA sink | -6.76 mV | -0.28 mV | 2.9 ms |
| `kick.sp` tt | 1 pA base | -6.58 mV | -0.28 mV | 2.7 ms |
| `kick.sp` ss | 1 pA sink | -6.19 mV | -0.32 mV | 3.0 ms |
| `kick.sp` ss | 1 pA base | -6.02 mV | -0.31 mV | 2.7 ms |
| `kick.sp` tt | 10 nA base | -0.06 mV | -0.04 mV | 0.4 us |

**The case holds.** If SEL rises 2 us before the first sample, the two samples of a uniform 1 pA row differ by 6.0 to 6.8 mV with no contrast at all (`kick.sp` at tt and ss). This is more than twice the 3 mV limit, and it adds to whatever the VGH step leaves.

## Rules for the benches

The settle bench starts every measured selection from an operating point with that row deselected. For the 1 pA row after the 10 nA row, the operating point has the 10 nA row selected. The order (a) above is not a substitute.

In the two-sample readout bench and in the readout itself, SEL rises before the settling wait ahead of sample 1 and stays high until sample 2 is held. At 1 pA that wait is 5 ms, which leaves -0.28 mV of kick (`kick.sp` tt, base). The bench draws its light from the base, because the sink hides the slow base mode.

The VGH wait stays 5 ms at 1 pA. The base-driven runs of `network.sp` leave 0.47 mV (tt) and 0.50 mV (ss) at OUT after it, well inside the 3 mV bound. If the readout needs a residue below 0.3 mV, the wait is 6.5 ms (`network.sp` tt and ss). The plan's figure of 5 us at 1 nA was not checked here. At 10 nA the base mode alone needs 5.4 us for 0.3 mV (`network.sp` tt), so the scaling of the wait with light should be taken from base-driven runs rather than from the node tau.

## Solver resolution

The 1 pA figures of the slow base mode sit close to what the solver resolves. The decks have been run in three forms that describe the same circuit: with the biases typed as numbers, with them read from `design.spice` (ngspice reads `{vgv}` as 3.0000000000000004 where a typed 3.0 gives exactly 3), and, as now, with the VGH pin of `beta.sp` and `column.sp` on its own source at `{vgh}` instead of on the VGV net. The figures above come from the last form.

| Figure | Typed | Read from design.spice | VGH on its own source |
|---|---|---|---|
| base tau, `network.sp` tt, 1 pA base | 10.5 ms | 11.5 ms | 10.9 ms |
| OUT within 0.3 mV, `network.sp` tt, 1 pA base | 6.4 ms | 6.6 ms | 6.5 ms |
| base tau, `kick.sp` tt, 1 pA base | 9.0 ms | 9.2 ms | 10.1 ms |
| base tau, `kick.sp` ss, 1 pA base | 11.4 ms | 11.4 ms | 12.5 ms |
| base-driven node above sink-driven, `beta.sp` tt, 1 pA | 0.76 mV | 0.71 mV | 0.78 mV |

A fitted base tau at 1 pA therefore carries about 10% of solver scatter, and the times to 0.3 mV about 3%. The node tau, the 2 us errors and every 10 nA figure move by less than 1%. A wait or a light floor set from these runs must keep that margin, or come from a run with tighter tolerances.
