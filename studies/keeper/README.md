# Keeper current and node capacitor

When a row is selected, two charges reach the pixel's node. OUTBUF moves from its resting level to its selected level, and NSF's gate charge follows it. SEL's 3.3 V rise couples in through whatever NODE wiring lies near SEL. At 1 pA the node gives such charge back only in milliseconds, so the column output 2 us after selection stays off its selected operating point by the charge over the node capacitance. The keeper NK holds OUTBUF near its selected level while the row is off, which shrinks the first charge. The MIM capacitor CN makes the node larger, which shrinks the error from both. A larger node also slows the contrast mode, so we want the smallest plate that holds `settle` with margin. This study chose the keeper current (`bias.keeper_na`) and the plate (`[capacitor]`) in `design/pixel.toml`: a 2 x 2 um plate at 600 nA.

```
.venv/bin/python studies/keeper/run.py                  # the grid, about 4 minutes on 7 cores
.venv/bin/python studies/keeper/run.py --plates 2x2 3x3 --keepers 500 600
.venv/bin/python studies/keeper/run.py --plates 0x0 2x2 --keepers 600 --capacitance
```

For each plate, `run.py` draws the pixel with `rowsa layout pixel`, writes its netlist, and extracts it with `signoff extract` in a folder of its own under `build/study/keeper/`. Then it runs the sign-off's settle bench (`rowsa bench settle`, with the design's other values and the grid's keeper current) on the extracted netlist at tt, ss and ff. The corner header, the cap and resistor corners and the ngspice settings are the same as those `signoff run` writes, and `rowsa.settle` works out the figures. One run takes about 10 s. The full grid is in `table.md`, written by the last run of the grid.

## Choice

A point holds the margins when, at every corner, `settle` is at most 1400 ns (30% under the 2000 ns limit) and both 1 pA cases are within 0.53 mV of their selected operating point 2 us after selection. The 0.53 mV is 30% inside the 1 mV band, less 0.17 mV, which is how far single 1 pA figures moved when only the way the deck's drive search converges was changed (a 1 Tohm hold on each column against a shunt on every node during the search). The settle time alone is no guide at 1 pA. Either the output is inside the band within about 200 ns or it never gets there, so the 1 pA error is the real margin.

The residual of the two 1 pA cases changes sign as the keeper current rises, because the NSF charge shrinks while the SEL charge stays. Near that turn the figures are small only by cancellation. We therefore count a keeper current only where both its neighbours in the grid hold the margins too. The smallest plate that passes is 2 x 2 um, at 600 nA (it holds at 500, 600 and 700 nA and fails at 400 and 1000 nA). No plate under 2 um was tried, because the design file's floor for a plate is 2 um. Without a plate nothing up to 1 uA holds (-0.68 mV at 1 uA, ff).

The worst figures over tt, ss and ff (from `table.md`):

| Plate (um) | Keeper (nA) | Settle (ns) | 1 pA at 2 us (mV) | Kick (mV) | Out low (V) | Out high (V) | Margins |
|---|---|---|---|---|---|---|---|
| 0 x 0 | 0 | never | -6.51 | -10.86 | 0.677 | 1.134 | no |
| 0 x 0 | 100 | never | -1.52 | -5.05 | 0.674 | 1.131 | no |
| 0 x 0 | 600 | 199 | -0.89 | -4.03 | 0.661 | 1.118 | no |
| 0 x 0 | 1000 | 179 | -0.68 | -3.76 | 0.652 | 1.110 | no |
| 2 x 2 | 100 | never | -1.15 | -4.20 | 0.674 | 1.131 | no |
| 2 x 2 | 400 | 215 | -0.68 | -3.48 | 0.666 | 1.123 | no |
| 2 x 2 | 500 | 208 | -0.49 | -3.37 | 0.663 | 1.121 | yes |
| 2 x 2 | 600 | 202 | +0.48 | -3.28 | 0.661 | 1.118 | yes |
| 2 x 2 | 700 | 196 | +0.45 | -3.22 | 0.659 | 1.116 | yes |
| 2 x 2 | 1000 | 181 | +0.67 | -3.04 | 0.652 | 1.109 | no |
| 3 x 3 | 100 | never | -1.04 | -3.76 | 0.674 | 1.131 | no |
| 3 x 3 | 600 | 203 | -0.39 | -2.93 | 0.661 | 1.118 | yes |
| 5 x 5 | 100 | 240 | -0.77 | -2.81 | 0.674 | 1.131 | no |
| 5 x 5 | 300 | 224 | -0.41 | -2.43 | 0.669 | 1.126 | yes |
| 8.66 x 8.66 | 100 | 244 | -0.46 | -1.60 | 0.674 | 1.131 | yes |
| 10.855 x 9.215 | 30 | 250 | -0.54 | -1.51 | 0.676 | 1.133 | no |
| 10.855 x 9.215 | 100 | 245 | -0.40 | -1.32 | 0.674 | 1.131 | yes |

"never" is the bench's window, 4002.5 ns, given when the output is still outside the band at the end. The output range holds everywhere (0.652 to 1.134 V against 0.4 to 1.4 V). The keeper lowers it by about 25 mV at 1 uA, because NSF then carries the keeper's current on top of the column's 2 uA.

## Node capacitance and the two charges

`--capacitance` gives the node capacitance of the selected pixel at 1 pA from its admittance at 100 kHz. The node is 70.6 fF at tt without a plate (74.9 fF at ss and 66.0 fF at ff) and 81.2 fF with the 2 x 2 um plate (87.5 and 74.9 fF), so the plate makes the contrast mode 1.15 times slower. The kit's MIM model gives (2 + 0.15)^2 x 2 fF/um2 = 9.2 fF at tt, and the plate's met4 and met5 add 1.35 fF of wiring to the node in the extracted netlist, 10.6 fF in all, which is the difference measured.

The extracted coupling from SEL into NODE is 0.0108 fF with a plate (0.0032 fF without), so SEL's rise puts +0.036 fC into the node. In the whole `make signoff` run of 2026-12-24 with the chosen design, the 1 pA pixel read after a 1 pA row is 0.373 mV low 2 us after selection at tt, which on 81.2 fF is -0.030 fC in all, so the NSF path gives about -0.066 fC. Read after a 10 nA row it is 0.338 mV high (+0.027 fC in all, about -0.009 fC from the NSF path). The first drawing of the pixel coupled 0.159 fF, which would have put +0.52 fC into the node, about 6 mV on this node.

## Not covered

The grid is one drawing of each plate at the starting device sizes, with no mismatch. The 0.17 mV allowance is the spread seen between two ways of converging, not a bound on the solver's error. The node capacitance is read at 1 pA only.
