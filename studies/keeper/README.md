# Keeper current and node capacitor

When a row is selected, two charges reach the pixel's node. OUTBUF moves from its resting level to its selected level, and NSF's gate charge follows it. SEL's 3.3 V rise couples in through whatever NODE wiring lies near SEL. At 1 pA the node gives such charge back only in milliseconds, so the column output 2 us after selection stays off its selected operating point by the charge over the node capacitance. The keeper NK holds OUTBUF near its selected level while the row is off, which shrinks the first charge. The MIM capacitor CN makes the node larger, which shrinks the error from both. Both have a price. The keeper's current flows from AVDD in every pixel all the time, and a larger node makes the contrast mode slower at low light. This study chose the keeper current (`bias.keeper_na`) and the plate (`[capacitor]`) in `design/pixel.toml`: a 4.5 x 4.5 um plate at 400 nA.

```
.venv/bin/python studies/keeper/run.py                  # the grid, about 25 minutes with 4 jobs
.venv/bin/python studies/keeper/run.py --plates 2x2 3x3 --keepers 500 600
.venv/bin/python studies/keeper/run.py --plates 0x0 4.5x4.5 --keepers 400 --capacitance
```

For each plate, `run.py` draws the pixel with `rowsa layout pixel`, writes its netlist, and extracts it with `signoff extract` in a folder of its own under `build/study/keeper/`. Then it runs the sign-off's settle bench (`rowsa bench settle`, with the design's other values and the grid's keeper current) on the extracted netlist at tt, ss and ff. The bench reads a 1 pA and a 10 nA pixel after a 1 pA row, after a 10 nA row and from an idle column, whose bias has pulled OUT to 0 V with every row off. The corner header, the cap and resistor corners and the ngspice settings are the same as those `signoff run` writes, and `rowsa.settle` works out the figures. For every point that holds the margins, a second deck measures the selected node at 1 pA (capacitance from its admittance at 100 kHz, conductance from its real part at 1 Hz) and the pixel's AVDD current with its row off, whose product with 3.3 V is the static power. The full grid is in `table.md`, written by the last run of the grid.

## Choice

A point holds the margins when, at every corner, `settle` is at most 1400 ns (30% under the 2000 ns limit) and every 1 pA case is within 0.53 mV of its selected operating point 2 us after selection. The 0.53 mV is 30% inside the 1 mV band, less 0.17 mV, which is how far single 1 pA figures moved when only the way the deck's drive search converges was changed (a 1 Tohm hold on each column against a shunt on every node during the search). The settle time alone is no guide at 1 pA. Either the output is inside the band within about 250 ns or it never gets there, so the 1 pA error is the real margin.

The residual of the 1 pA cases changes sign as the keeper current rises, because the NSF charge shrinks while the SEL charge stays. Near that turn the figures are small only by cancellation. We therefore count a keeper current only where both its neighbours in the grid hold the margins too.

Among those points we take the one with the least product of static power per pixel and the node's time constant at 1 pA, each the worst over tt, ss and ff. The product weighs a factor of two in power the same as a factor of two in speed. Power counts because the keeper runs in every pixel of the array (a 64 x 64 array at 600 nA draws 8.1 mW). The time constant counts because the readout waits five of them after each VGH change, so it sets the light floor of the contrast mode for a given frame. The rule was written into `run.py` before the grid below was run.

The choice is 4.5 x 4.5 um at 400 nA: 1.32 uW per pixel (5.4 mW for 64 x 64) and 3.66 ms at ss, a product of 4.84 uW ms. The former choice, 2 x 2 um at 600 nA (the smallest plate that held the margins), gives 1.98 uW and 2.53 ms (5.00 uW ms). Larger plates at lower currents save more power but lose more speed. 10.855 x 9.215 um at 200 nA gives 0.66 uW and 8.99 ms (5.95 uW ms). 8.66 x 8.66 um at 100 nA, which held the margins before the idle-column case was added, now misses by 0.02 mV (-0.55 mV at 2 us), and no plate holds them at 30 nA. The product is flat near its least value (4.8 to 6.0 uW ms from 2 x 2 to 10.855 x 9.215 um), so the choice is a mild one. A bias generator that sets the keeper current per column, or a specified frame time, would move it.

The worst figures over tt, ss and ff (from `table.md`, grid run at commit fe8c111 with the shielded OUT and the idle-column case):

| Plate (um) | Keeper (nA) | Settle (ns) | 1 pA at 2 us (mV) | Kick (mV) | Margins | Power (uW) | Tau at 1 pA (ms) | Power x tau (uW ms) |
|---|---|---|---|---|---|---|---|---|
| 0 x 0 | 1000 | 183 | -0.62 | -9.99 | no | | | |
| 2 x 2 | 500 | 212 | -0.53 | -9.02 | yes | 1.651 | 2.53 | 4.18 |
| 2 x 2 | 600 | 206 | +0.47 | -8.91 | yes, neighbours too | 1.980 | 2.53 | 5.00 |
| 3.5 x 3.5 | 600 | 207 | -0.38 | -7.47 | yes, neighbours too | 1.980 | 3.11 | 6.16 |
| 4 x 4 | 500 | 214 | -0.42 | -7.04 | yes, neighbours too | 1.651 | 3.37 | 5.56 |
| 4.5 x 4.5 | 300 | 228 | -0.52 | -6.75 | yes | 0.992 | 3.66 | 3.63 |
| 4.5 x 4.5 | 400 | 220 | -0.46 | -6.63 | yes, neighbours too | 1.321 | 3.66 | 4.84 |
| 4.5 x 4.5 | 500 | 214 | -0.46 | -6.54 | yes, neighbours too | 1.651 | 3.66 | 6.04 |
| 5 x 5 | 400 | 221 | -0.47 | -6.14 | yes, neighbours too | 1.321 | 3.98 | 5.26 |
| 7.075 x 7.075 | 300 | 229 | -0.45 | -4.52 | yes, neighbours too | 0.992 | 5.66 | 5.62 |
| 8.66 x 8.66 | 100 | 246 | -0.55 | -3.76 | no | | | |
| 8.66 x 8.66 | 300 | 230 | -0.32 | -3.54 | yes, neighbours too | 0.992 | 7.33 | 7.27 |
| 10.855 x 9.215 | 100 | 247 | -0.41 | -3.09 | yes | 0.332 | 8.99 | 2.98 |
| 10.855 x 9.215 | 200 | 239 | -0.38 | -2.97 | yes, neighbours too | 0.662 | 8.99 | 5.95 |

"never" in `table.md` is the bench's window, 4002.5 ns, given when the output is still outside the band at the end. The output range holds everywhere (0.652 to 1.134 V against 0.4 to 1.4 V). The keeper lowers it by about 25 mV at 1 uA, because NSF then carries the keeper's current on top of the column's 2 uA. The worst kick is now the idle-column case, in which OUT rises from 0 V.

The two figures were checked by hand at the chosen point. The AVDD current with the row off is 399.1 to 400.4 nA, so the power is the keeper current times 3.3 V within 0.3%. The node is 115.6 fF at tt against 70.8 fF without a plate, and the kit's MIM model gives (4.5 + 0.15)^2 x 2 fF/um2 = 43.2 fF for the plate, 1.6 fF short of the difference (the plate's wiring). The node's conductance at 1 pA is 34.7 pS at every corner, 10% under the 38.7 pS of 1 pA over kT/q that NV's source alone would give in weak inversion.

## Node capacitance and the two charges

`--capacitance` gives the node capacitance of the selected pixel at 1 pA from its admittance at 100 kHz, its conductance from the real part at 1 Hz and the pixel's AVDD current with the row off. The node is 70.8 fF at tt without a plate (75.1 fF at ss and 66.2 fF at ff) and 115.6 fF with the 4.5 x 4.5 um plate (126.8 and 104.7 fF), so the plate makes the contrast mode 1.63 times slower (3.33 ms against 2.04 ms at tt).

The extracted coupling from SEL into NODE is 0.0108 fF with a plate (0.0032 fF without), so SEL's rise puts +0.036 fC into the node. In the whole `make signoff` run at commit 5aeee4d, the 1 pA pixel read after a 1 pA row is 0.457 mV low 2 us after selection at tt, which on 115.6 fF is -0.053 fC in all, so the NSF path gives about -0.089 fC. Read after a 10 nA row it is 0.319 mV low (-0.037 fC in all, about -0.073 fC from the NSF path). Read from an idle column it is 0.050 mV high, because OUT then rises from 0 V and what is left of its coupling to the node (0.0066 fF with the shield) pushes the other way. The first drawing of the pixel coupled 0.159 fF from SEL, which would have put +0.52 fC into the node, about 4.5 mV on this node.

## Not covered

The grid is one drawing of each plate at the starting device sizes, with no mismatch, and the keeper currents are 100 nA apart or more, so a point between them (150 nA on the largest plates, say) was not tried. The 0.17 mV allowance is the spread seen between two ways of converging, not a bound on the solver's error. The node capacitance is read at 1 pA only.
