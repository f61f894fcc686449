# Space constant over temperature

NH1, NH2 and NV run in weak inversion with the same W/L, so the ladder's Gh/Gv is set by the gate offset alone, Gh/Gv = exp(kappa (VGH - VGV) / UT). The stored biases were worked out at 27 C, where UT is 25.86 mV. A fixed offset therefore gives another Gh/Gv at any other temperature, because UT = kT/q follows the absolute temperature. At Gh = Gv the offset is zero and the prediction does not move, but the Gh = 0.1 Gv bias (-112.7 mV) gives Gh/Gv of about 0.05 at -40 C and 0.145 at 85 C. This study measures how far the extracted ladder follows that, and what the bias generator must do to hold Gh/Gv.

```
make layout
signoff extract signoff/pixel.toml
.venv/bin/python studies/temperature/run.py                       # the table, about 25 s with 2 jobs
.venv/bin/python studies/temperature/run.py --temperatures 40 50 60 70
.venv/bin/python studies/temperature/run.py --temperatures 85 --corners tt --background 2.907e-11
```

For each temperature and corner, `run.py` renders the sign-off's ladder deck with `rowsa.ladder.ladder_deck` (16 nodes, 1 A AC at node 8 read at 0 Hz, with the optran fallback off and strict error handling) behind the corner header of the keeper study, with `.temp` set to the run's temperature, and includes `build/extracted/pixel.spice`. Every node sinks 100 pA. The deck holds three cases: the two stored biases (VGH 3.0000 and 2.8873 V at VGV 3.0 V) and a PTAT case, whose offset is the stored -112.7 mV scaled by T / 300.15 K (VGH 2.9125 V at -40 C and 2.8655 V at 85 C). An operating point at the end gives the centre pixel's NV current at uniform light, which is the background plus any dark current that the floating base adds. Every run has `gmin=1e-15`, one thread and seed 1, and no more than two run at once. Each run has its own folder under `build/study/temperature/`. The default run (every temperature and corner at 100 pA on the extracted netlist) also writes `table.md`, which holds every figure quoted here.

The prediction takes kappa from `design/fit.toml`, which was fitted at 27 C and 100 pA, and UT at the run's temperature. Gh/Gv = (W/L ratio) exp(kappa (VGH - VGV) / UT(T)), and lambda/L follows from the closed form of the discrete ladder, r + 1/r = 2 + Gv/Gh and lambda/L = -1/ln r. At -40 C and tt, for example, UT is 20.09 mV, the gate factor is exp(0.5287 x -112.7 / 20.09) = 0.0515, and lambda/L is 0.3266.

## Results

The figures below were made at commit 73301fe. Each cell gives measured / predicted lambda/L in nodes, and the last column is the corner furthest from its prediction.

| Bias | T (C) | tt | ss | ff | Worst miss |
|---|---|---|---|---|---|
| Gh = Gv (3.0000 V) | -40 | 1.0281 / 1.0390 | 1.0288 / 1.0390 | 1.0275 / 1.0390 | -1.1% (ff) |
| Gh = Gv (3.0000 V) | 27 | 1.0742 / 1.0390 | 1.0750 / 1.0390 | 1.0735 / 1.0390 | +3.5% (ss) |
| Gh = Gv (3.0000 V) | 85 | 1.0901 / 1.0390 | 1.0905 / 1.0390 | 1.0898 / 1.0390 | +5.0% (ss) |
| Gh = 0.1 Gv (2.8873 V) | -40 | 0.3301 / 0.3266 | 0.3307 / 0.3270 | 0.3296 / 0.3263 | +1.1% (ss) |
| Gh = 0.1 Gv (2.8873 V) | 27 | 0.4083 / 0.4034 | 0.4090 / 0.4038 | 0.4077 / 0.4031 | +1.3% (ss) |
| Gh = 0.1 Gv (2.8873 V) | 85 | 0.4489 / 0.4603 | 0.4489 / 0.4607 | 0.4490 / 0.4599 | -2.6% (ss) |
| Gh = 0.1 Gv, PTAT offset | -40 | 0.4069 / 0.4036 | 0.4075 / 0.4040 | 0.4062 / 0.4032 | +0.9% (ss) |
| Gh = 0.1 Gv, PTAT offset | 27 | 0.4083 / 0.4034 | 0.4090 / 0.4038 | 0.4077 / 0.4031 | +1.3% (ss) |
| Gh = 0.1 Gv, PTAT offset | 85 | 0.3831 / 0.4034 | 0.3830 / 0.4038 | 0.3833 / 0.4030 | -5.1% (ss) |

The 27 C figures are those of the `make signoff` run in the pixel document ("The retina pixel", under "The ladder"), 1.0742 and 0.4083 at tt, so the study's header and settings reproduce the sign-off's run. The corners differ by 0.0015 nodes at most, so temperature, not process, is what moves the space constant.

At the stored Gh = 0.1 Gv bias, the prediction holds within 1.1% at -40 C and 2.6% at 85 C. The space constant falls 19% from 27 C to -40 C and rises 10% to 85 C. Both ends still lie inside the window of `lambda_ratio_0p1` (0.3026 to 0.5044 nodes), which is locked at 27 C only. The review probe's 0.328 and 0.464 nodes are near the prediction (0.3266 and 0.4603) and 0.6% and 3.4% from our measured figures. We don't know how that probe's deck was built, so we have not traced the difference.

At equal gates the prediction is 1.0390 at every temperature, but the ladder reads 1.028, 1.074 and 1.090. Read through the closed form, that is Gh/Gv of 0.978, 1.074 and 1.108, so the ladder's own offset from its W/L ratio drifts by 13% over the range. The fit can't see this, because it sweeps a single nfet.

Dividing out that drift, the ladder shows the gate factor's kappa as UT / (VGH - VGV) x ln(Gh/Gv at 2.8873 V over Gh/Gv at 3.0 V). That gives 0.518 at -40 C, 0.537 at 27 C and 0.576 at 85 C (tt, with the other corners within 0.001), against the fitted 0.529. kappa rising with temperature is why the PTAT case falls short at the hot end.

### Dark current of the floating base

The open-base PNP adds a dark current to every node, and NV carries it on top of the light. It is there at every corner, not only at ff:

| T (C) | tt (pA) | ss (pA) | ff (pA) |
|---|---|---|---|
| -40 | 0.03 | 0.03 | 0.03 |
| 27 | 0.05 | 0.05 | 0.05 |
| 40 | 0.13 | 0.12 | 0.13 |
| 50 | 0.42 | 0.41 | 0.44 |
| 60 | 1.64 | 1.58 | 1.73 |
| 70 | 7.07 | 6.71 | 7.58 |
| 85 | 70.93 | 66.49 | 76.52 |

The ff figure at 85 C is the 76.5 pA that the review probe saw. Above 60 C the current grows four to five times every 10 K, and at 85 C it is about 70% of the 100 pA background, so NV runs at 166 to 177 pA. It does not single out the ff figure, because the three corners' lambda_r0p1 at 85 C agree within 0.0002 nodes. To see what it does, we cut the light at 85 C so that NV carries 100 pA (29.07, 33.51 and 23.48 pA of light at tt, ss and ff). lambda/L then falls from 1.090 to 1.078 to 1.080 at Gh = Gv and from 0.449 to 0.428 to 0.430 at Gh = 0.1 Gv, and kappa read from the ladder rises to 0.604 to 0.606. The dark current therefore lifts the 85 C figure by about 0.02 nodes, which is the same way the ladder moves between 1 pA and 100 pA at 27 C. In a one-off probe of the tt and ff decks at 85 C, the small-signal rises of the 16 NV currents summed to 0.99987 and 0.99988 of the impulse, so the PNP takes almost none of it and is no shunt on the node.

## Holding Gh/Gv over temperature

Because the offset sets Gh/Gv through exp(kappa dV / UT), a generator that holds Gh/Gv must make dV proportional to absolute temperature (PTAT). From the tt fit, Gh = 0.1 Gv needs dV = UT / kappa x ln 0.1:

| T (C) | dV for Gh = 0.1 Gv (mV) |
|---|---|
| -40 | -87.5 |
| 27 | -112.7 |
| 85 | -134.4 |

That is -0.375 mV/K, which is dV / T, a relative tempco of 1/T (3.33e-3 per kelvin at 27 C). The usual way to make it is a PTAT current (for example from the delta VBE of two bipolars across a resistor R1) through a second resistor R2, which gives dV = (R2 / R1) UT ln N. The resistors' own tempcos cancel only as far as R1 and R2 are the same material and track. Where they are not, dV takes R2's tempco on top of the PTAT slope. The kit's models (`models_resistors.spice` of sky130A) give a body tc1 of +0.514e-3 per kelvin for `res_high_po` and -1.47e-3 per kelvin for `res_xhigh_po`. A PTAT current from another source dropped across `res_xhigh_po` would therefore reach only 56% of the slope needed. That is the job of the poly-resistor bias generator of the next release (pending as `release2:cell:bias_generator`).

The extracted ladder needs less than PTAT at the hot end, because its kappa rises with temperature. The search in `run.py` finds, for each corner, the offset that holds that corner's 27 C lambda_r0p1. It takes a 5 mV grid of VGH around the PTAT case, interpolates on the log of the Gh/Gv read from each lambda/L, and checks the result with a run of its own:

| T (C) | Offset that holds lambda_r0p1, tt (mV) | ss (mV) | ff (mV) | PTAT case (mV) |
|---|---|---|---|---|
| -40 | -87.1 | -87.1 | -87.1 | -87.5 |
| 27 | -112.7 | -112.7 | -112.7 | -112.7 |
| 85 | -125.6 | -125.4 | -125.9 | -134.5 |

From -40 to 27 C the held offset moves by -0.382 mV/K, within 2% of PTAT. From 27 to 85 C it moves by only -0.219 to -0.228 mV/K. A pure PTAT offset thus keeps lambda_r0p1 within 0.4% of its 27 C figure at -40 C, but leaves it 6% low at 85 C (0.383 against 0.408 nodes, which reads as Gh/Gv = 0.086). That is still well inside the row's window. A generator that must hold the space constant tighter than 6% at the hot end needs a slope that eases above room temperature, and it has to account for the dark current, which sets part of the 85 C figure.

## Not run

The study covers only the 100 pA background and the 16-node ladder on the extracted pixel, at tt, ss and ff with no Monte Carlo. The 1 pA and 10 nA backgrounds, the grid bench and the schematic pixel were not run over temperature. The dark current was measured only at 100 pA, and at 1 pA, where the open-base gain is far lower, it is not known from these runs. The fit was not made again at -40 or 85 C, so the prediction keeps the 27 C kappa by design. The extracted parasitic resistors carry no tempco, which does not matter at 0 Hz with the currents involved.
