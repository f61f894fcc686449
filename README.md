# Rowsa

Rowsa (Retina-On-Wafer Sizing Assistant) sizes a local-contrast silicon-retina pixel on SKY130 3.3 V devices, draws it in Magic and hands the result to `signoff`. The pixel is a floating-base vertical PNP feeding a log node through NV, two diffusive couplings to its neighbours (NH1, NH2), an APS follower with row select (NSF, NSEL), and a keeper (NK) with a MIM node capacitor (CN) that hold the node still when its row is selected. Every size and bias is in `design/pixel.toml`, and the netlists, decks and layout are built from it.

## On a fresh machine

```
make
make test
```

`make` installs the `rowsa` package into `.venv`, renders fresh netlists and benches, draws the layout and runs `signoff run` on every configuration in `signoff/`. It then prints the grid bench's figures on the extracted array at tt, ss and ff with `signoff sim` (`make grid`), because that bench feeds no row and `signoff run` leaves it out. `make test` runs the tests. The lock check of `signoff run` compares `signoff/*.limits.toml` and `signoff/pending` with the specification's lock in `../shared/lock`, so the project expects a copy of the shared folder beside its own folder. Without it the lock check is not applicable and nothing is compared.

`make` writes only under `.venv/` and `build/`:

| Path | Written by | Holds |
|---|---|---|
| `.venv/` | `make install` | the package, installed in editable mode, and pytest |
| `build/fresh/` | `make fresh` | the fit, netlists and decks rendered from `design/`, compared with the committed ones by the rebuilt check |
| `build/mag/`, `build/gds/` | `make layout` | the .mag and GDS of the pixel and of the 4 x 4 array, drawn by Magic from the Tcl of `rowsa layout pixel` and `rowsa array 4x4` |
| `build/lef/` | `make layout` | both cells' LEF, compared with the committed ones by the rebuilt check |
| `build/layout/` | `make layout` | the array's Tcl and Magic's logs, which the log check reads |
| `build/signoff/` | `make signoff` | each configuration's report.json, spec table and tool logs |
| `build/runs/` | `rowsa` and the studies | one folder for each ngspice run |

Magic's `gds write` leaves a shape it can't write out of the GDS and exits 0, so a contact with no room for its cut would otherwise pass unseen while a second contact on the net keeps DRC and LVS clean. The Tcl of the pixel and the array prints every one of Magic's feedback entries after `gds write` and exits 1, and `make layout` runs `python -m rowsa.layout.magiclog` on each Magic log (pixel, array and LEF), which fails on any CIF or GDS error line in it and on a missing or empty log.

The committed fit, netlists and decks (`design/fit.toml`, `cells/`, `benches/`) are rewritten only by `make committed`, after a change to `design/` or the templates. A stale committed file therefore fails the rebuilt check in `signoff run`. `make netlists` rewrites the netlists and decks alone. The committed LEFs in `lef/` are rewritten by `make views`, which is needed after any change that moves the layout.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Magic 8.3, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/pixel.toml` runs DRC, LVS, RC extraction and our benches on the extracted netlist at every locked corner, and plants the faults listed in the configuration. The plan's sign-off call (`rowsa signoff pixel --corners tt ss ff --mc 40` in "Rowsa architecture", under "The tool") is served by `signoff run signoff/pixel.toml`, because the corners and the 40 Monte Carlo samples are in the locked limits. rowsa has no `signoff` command and never wraps the sign-off.

The last line of each `signoff run` decides, and only SIGNOFF PASS is signed off. `make` prints that line for each configuration before the grid figures. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of what is not met or not built yet, and `make` still exits 0. A newcomer should expect SIGNOFF OPEN as long as `signoff/pending` holds `pixel:` rows (at present only the log slope upper limit, which is out of reach). The checks that failed are listed above the verdict, and each must match one of those rows. SIGNOFF FAIL means that something outside the list failed, and `make` then exits non-zero.

Every package the specification names (Jinja2, NumPy, SymPy, pytest) is installed from PyPI, so none has a stand-in.

## Commands

`make` installs the `rowsa` command into `.venv/bin`, which is not on the PATH. Put it there for the shell with `source .venv/bin/activate`, or call it as `.venv/bin/rowsa`.

| Command | Does |
|---|---|
| `rowsa fit --corners tt ss ff` | sweeps one nfet at NV's size in ngspice at each corner and writes kappa, I0, the specific current and the source slope factor of each decade to `design/fit.toml`, with the base current and gain of the pixel's emitters at 1 pA, 1 nA and 10 nA. At each decade from 1 pA to 10 nA it also writes NV's source voltage, local kappa and source conductance, and the conductance at Vds = 0 of an nfet at NH1's size at both stored VGH values (`light_v`, `light_kappa`, `light_gv_s`, `light_gh_r1_s`, `light_gh_r0p1_s`) |
| `rowsa size pixel --lambda-nodes 1.0 --pitch-um 20` | prints VGH - VGV for that space constant and for Gh = Gv and Gh = 0.1 Gv, the predicted Gh/Gv and lambda/L at both stored VGH values at 1 pA, 100 pA and 10 nA, NV's share of its specific current at 10 nA, the predicted log slope of each decade, and the cell size and exposed emitter fill at that pitch, for each fitted corner |
| `rowsa size pixel --write` | also stores VGV and the two VGH values in `design/pixel.toml`. It refuses `--lambda-nodes`, because the stored VGH values are those of Gh = Gv and Gh = 0.1 Gv, which the benches read, and the design file has no key for another space constant |
| `rowsa ladder --nodes 16 --ratio 1 0.1` | the ladder four ways at 1 pA, 100 pA and 10 nA unless `--background` gives other currents: closed form, the assignment's sqrt(Gh/Gv) and a NumPy solve of the linear ladder (all three predicted from the fit at that light), and the transistor ladder measured in ngspice, with its distance from the closed form. Ratios 1 and 0.1 run at the stored VGH, and any other at the VGH the tt fit gives |
| `rowsa netlist pixel` | renders `cells/pixel.spice` from its template |
| `rowsa bench logslope` | renders `benches/logslope.sp` |
| `rowsa bench ladder` | renders `benches/ladder.sp` with the tool's predictions from `design/fit.toml` at 1 pA, 100 pA and 10 nA for each fitted corner |
| `rowsa bench fpn` | renders `benches/fpn.sp`, whose light is the base current of the fitted tt gain at 1 nA |
| `rowsa bench settle` | renders `benches/settle.sp`, the column settling deck, whose figures `python -m rowsa.settle` works out from the waveforms it writes |
| `rowsa bench grid` | renders `benches/grid.sp`, the 4 x 4 array under uniform light with and without an impulse on pixel (1, 1), read row by row through the column outputs, with the NumPy grid's neighbour ratios for each fitted corner printed beside, at Gh/Gv from `design/fit.toml` at 1 nA |
| `rowsa layout pixel` | prints Magic Tcl that draws the pixel (`rowsa layout pixel \| magic -dnull -noconsole`) and writes `build/mag/pixel.mag` and `build/gds/pixel.gds` |
| `rowsa layout senseamp` | prints Magic Tcl that draws the sense amplifier from `design/senseamp.toml` and writes `build/mag/senseamp.mag` and `build/gds/senseamp.gds` |
| `rowsa array 4x4` | writes the array's netlist `cells/pixel_array4x4.spice` and the Magic Tcl `build/layout/pixel_array4x4.tcl`, which places the pixel of `build/mag` on its pitch and writes `build/mag/pixel_array4x4.mag` and `build/gds/pixel_array4x4.gds` (`magic -dnull -noconsole < build/layout/pixel_array4x4.tcl`). Any size from 1x1 to 16x16 is drawn, with `-o FILE` for the netlist, `--tcl FILE` for the Tcl and `--build DIR` for the folder that holds `mag/` and `gds/` |
| `rowsa lef pixel pixel_array4x4 senseamp --to lef` | prints Magic Tcl that writes `lef/CELL.lef` for each cell with Magic's `lef write`, from the .mag in `build/mag` |
| `rowsa size senseamp --resolve-mv 10 --load-ff 50` | sizes the sense amplifier's input pair from Pelgrom's law with the kit's measured mismatch, and prints every device, the tail current, the hold capacitor with its three bounds, the latch's share of the offset, the regeneration C/gm and the speed against offset table. `--write` stores the sizes in `design/senseamp.toml` |
| `rowsa netlist senseamp` | renders `cells/senseamp.spice` from `design/senseamp.toml` |
| `rowsa bench offset` | renders `benches/offset.sp`, the bisection over back-to-back decisions that prints `offset_mv` |
| `rowsa bench resolve` | renders `benches/resolve.sp`, which prints `resolve_ns` for the slower sign of `{vin}` |
| `rowsa fill build/gds/pixel.gds` | measures the fill factor on the GDS with a KLayout script run by the `klayout` binary and prints `fill_pct`, the emitter count, the drawn and exposed emitter area and the cell's area. `--cell NAME` picks the cell when the file has several top cells, and `--netlist FILE` also requires the cell's subcircuit in that netlist to hold one PNP for each emitter |

Each command but `fill` takes `--design FILE` (default `design/pixel.toml`), and those that write a file take `-o FILE` (`-` for standard output). `size`, `ladder`, `bench ladder`, `bench fpn` and `bench grid` read the fit from `--fit FILE` (default `design/fit.toml`) and refuse one made for another NV size, VGV, VGH, supply or emitter count, and one written before the fit per light level. `ladder` takes `--corners` (default tt) and `--netlist FILE` for an extracted pixel such as `build/extracted/pixel.spice` from `signoff extract signoff/pixel.toml`.

The inputs are checked before any simulation or write, against these bounds:

| Input | Taken | Why |
|---|---|---|
| `size --lambda-nodes` | 0.1 to 64 nodes (default 1) | 64 nodes is the longest ladder that `rowsa ladder` can measure. A tenth of a node needs Gh/Gv of about 5e-5, far outside the fit |
| `size --pitch-um` | more than 0 and at most 40 um (default 20) | The layout writer keeps four emitter columns and only pads a wider cell, so beyond twice the specified 20 um the pitch only lowers the fill. A pitch at which the layout writer can't draw the design's cell is refused as well (the committed design needs at least 19.92 um, for the AGND shield beside the OUT track) |
| `ladder --nodes` | 6 to 64 | Six nodes give two neighbour ratios on each side of the centre. At 64 nodes, four times the widest array, the NumPy solve still meets the closed form at Gh/Gv = 100. One corner took 8.5 s at tt on this machine (commit a662dfc) |
| `ladder --ratio`, `size --lambda-nodes` | VGH - VGV must move NH's current per square by 0.1 to 10 times, with VGH from 0 to AVDD | The fit covers only the decade on each side of its 100 pA background. At equal W/L this allows Gh/Gv from 0.1 to 10 |
| `ladder --background` | one or more currents, each 1e-13 to 1e-7 A on every node (default 1e-12, 1e-10 and 1e-8) | A decade past each end of the specification's 1 pA to 10 nA light range. The ladder is measured at every background, and predicted only from 1 pA to 10 nA, where the fit reaches |
| `array SIZE` | ROWSxCOLUMNS from 1x1 to 16x16 | The grid of the first release is at most 16 x 16 |
| `lef CELL` | `pixel`, `senseamp`, or `pixel_arrayRxC` from 1x1 to 16x16 | Only these cells are drawn by rowsa |

A value outside its bounds stops the command with one line that names the option, and exit status 2. A usage fault (an unknown option, or `--nodes abc`) stops it the same way. A design file that can't be read, holds a key the tool does not know, misses a key or names a kit that isn't installed stops the command with one line naming the file and the key, and nothing is written. A failed ngspice run, a sweep that leaves weak inversion and a NumPy solve that misses the closed form by more than 0.5% stop it the same way. So does a GDS that `rowsa fill` can't measure (no file, not GDS, no such cell, several top cells and no `--cell`, no `pnp` marker or one with no P diffusion in it, a layer over an emitter that the script does not know, or no `klayout`).

The predictions of the space constant come from the fit per light level. In the ladder, NV acts on its node as its source conductance and NH1 as its conductance at Vds = 0, because neighbouring nodes sit at the same voltage, so Gh/Gv is the ratio of the two at the node's own light. On the kit's model that ratio is not set by VGH - VGV alone. With NH1 and NH2 at 1.5/3 um, the stored VGH for Gh = 0.1 Gv gives 0.124 at 100 pA and 0.073 at 1 pA (tt), and the closed form on that ratio meets the extracted ladder bench within 1% at 1 pA, 100 pA and 10 nA and every corner (`make signoff` at commit 3c1930f). Between two fitted levels each conductance is interpolated in log-log, and at a gate bias other than the stored ones NH's conductance is taken on the exponential through its two stored values. NH's conductance is scaled by the design's own W/L, so a wider NH1 shows in the predictions as it does in the benches.

The stored VGH values themselves still come from NV's fitted kappa with NH and NV at the same W/L ratio, so the shorter NH makes the "Gh = Gv" bias give Gh/Gv of about 1.2 and the "Gh = 0.1 Gv" bias about 0.12 at 100 pA. Every space-constant row is met at these biases. Sizing VGH from the per-light conductances is not done yet.

Every output folder must exist already. rowsa refuses a path whose folder is missing instead of making it, and the Makefile makes the folders it needs under `build/`. A command with two outputs, such as `rowsa array`, checks that both can be written before it writes either. Files are written whole or not at all, with the mode that the umask gives (0644 under the usual 022). Note that Magic makes `build/mag`, `build/gds` and the `--to` folder of `rowsa lef` itself, when it runs the Tcl.

The design flow is `rowsa fit`, then `rowsa size pixel --write`, then `make committed`, which rewrites `design/fit.toml`, the netlists and the decks. Benches read the stored biases and never work a bias out from the sizes, so a wider NH1 shows in the space constant instead of being biased away.

Some calls in "Rowsa architecture" are not built yet, and each has its row in `signoff/pending`:

| Call in the plan | State |
|---|---|
| `rowsa report pixel` | not written. The ladder bench prints its prediction beside `lambda_r1` and `lambda_r0p1` instead |
| `make views` | writes the three LEFs only. The Verilog-A models of the pixel and of the grid, and the datasheet, are not written yet |

## Layout

The pixel is 20 x 20 um. The eight 3.40 um emitters sit in two rows of four in one n-well, each under its own `pnp` marker, with a contacted N tap ring that connects only to the BASE pin. Below them are the matched row (NH1 and NH2 at 1.5/3 um sharing the node diffusion, then NV at 2/4 um, all with the same orientation and source side) and the follower row (NSEL, the keeper NK and NSF) over the SEL line and an AGND guard line. Horizontal nets run in met1 and vertical nets in met2, and every met2 track passes through a gap between emitter columns. Devices wider than 2 um (matched row) or 1 um (follower row) are folded into fingers, and the cell grows past 20 um when the design file asks for devices that do not fit. When the design file gives a node capacitor, it is drawn as the second MIM over the transistor rows, clear of the emitters, up to 15.89 x 9.215 um at the present device sizes. The design's plate is 4.5 x 4.5 um.

The 4 x 4 array `pixel_array4x4` is sixteen pixels placed by abutment on the pitch, with the labels of its ports and no shape of its own. `make views` writes the LEF of the pixel, of the array and of the sense amplifier into `lef/`. The sense amplifier's layout is described in "The column sense amplifier" under "Layout". Its ports, and why the south-east node has no SOUTH3 port, are described in the pixel document ("The retina pixel") under "Array".

## Results

The figures of each run are in `build/signoff/pixel/report.json`. `signoff run` leaves out the grid bench, because no row reads it, and `signoff sim signoff/pixel.toml grid --corner tt,ss,ff` prints its figures on the extracted array. The keeper current (400 nA) and the node capacitor (a 4.5 x 4.5 um plate) were chosen by the study in `studies/keeper`, whose report gives its grid and the rule of the choice. The rule takes the least product of static power per pixel and the node's time constant at 1 pA among the points whose neighbouring keeper currents hold the settling margins too, and the choice gives 1.32 uW per pixel and 3.66 ms at ss. NH1 and NH2 are 1.5/3 um, shorter than NV at the same W/L, so that the space constant at Gh = 0.1 Gv holds down to 1 pA. The study in `studies/dim_end` gives the cause, and its three attempts have reports in `doc/attempts` ("Space constant at the dim end, attempt 1: VGH centred on the light range", "Space constant at the dim end, attempt 2: shorter NH1 and NH2", which is kept, and "Space constant at the dim end, attempt 3: split couplings on VGV"). Open items and their measured figures are in `signoff/pending`. The pixel's figures are in the pixel document ("The retina pixel"), and the design review table is in "Design review".

## Mismatch coefficients

The sense amplifier's input pair is sized from Pelgrom's law, sigma(dVT) = A_VT / sqrt(W L), where dVT is the threshold difference of two devices of the same size. `python -m rowsa.mismatch` measures A_VT of both 3.3 V devices on the kit's own Monte Carlo and prints it with the sigma at each size. `rowsa size senseamp` will get it from `measure_pelgrom` in `rowsa/mismatch.py`.

Each sample is a pair of diode-connected devices at the same current, so the difference of their gate voltages is the difference of their thresholds. The deck loads the combined library's `tt_mm` section, which turns on the kit's mismatch and no process spread. Every device in the deck is a draw of its own, so one ngspice run holds all the samples of one device type. `.options seed` in the deck makes a run repeat exactly, while `set rndseed` in `.spiceinit` does not reach the kit's draws. The sizes share a W/L of 4 and have gate areas of 1, 4 and 16 um2, and A_VT is the least-squares slope of sigma against 1/sqrt(W L) through the origin. The pfet carries 15 uA per square, which puts its gate near 1.4 V under a 3.3 V source (the top of the input range), and the nfet carries 50 uA per square for about the same |VGS|.

The run at commit 2b5c348 (60 pairs at each size, seed 11 for the nfet and 23 for the pfet) gave:

| Device | A_VT (mV um) | sigma at 2/0.5 um (mV) | sigma at 4/1 um (mV) | sigma at 8/2 um (mV) | sqrt(2) x kit's sw_mm_vth0 (mV um) |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 11.88 | 11.76 | 6.13 | 3.07 | 11.60 |
| pfet_g5v0d10v5 | 17.11 | 17.34 | 8.04 | 4.39 | 16.97 |

Note that A_VT is the coefficient of a pair. The kit's model files hold a coefficient for one device (`sw_mm_vth0`, 8.2 mV um for the nfet and 12 mV um for the pfet), which is sqrt(2) smaller, and an input pair sized from it would show sqrt(2) more offset than predicted. The figure grows a little with the gate drive. A probe at the same commit and seed with the pfet at 1.5 and 40 uA per square (|VGS| about 1.2 and 2.5 V) gave 16.1 and 18.0 mV um.

A run takes 10 to 500 pairs at each size and refuses fewer, because one sigma from under 10 samples is uncertain by more than 20%. It also refuses sizes outside the kit's limits, or sizes with fewer than two gate areas. A run whose pairs all come out the same is refused as well, because it means the mismatch was never switched on. Each run takes about 7 s on this machine.
