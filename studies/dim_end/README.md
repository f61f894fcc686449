# Space constant at the dim end

At the committed biases the Gh = 0.1 Gv ladder fell to 0.255 nodes at 1 pA, under the 0.3026 floor of `lambda_ratio_0p1_light`. These scripts find the cause and measure three ways out. Each attempt has its report in `doc/attempts/`, and the design now has NH1 and NH2 at 1.5/3 um from the second.

| Script | Measures | Written to | Report |
|---|---|---|---|
| `cause.py` | NV's and NH's slope factors, Gh/Gv at Vds = 0, the conductances at the node, and the ladder with each leakage path changed, at tt | `cause.md` | "Space constant at the dim end, attempt 1: VGH centred on the light range" |
| `vgh.py` | the ladder against VGH at 1 pA, 100 pA and 10 nA and at tt, ss and ff, with the span that holds every level | `vgh_attempt1.md`, `vgh_attempt2.md` | attempts 1 and 2 |
| `nh_size.py` | the same window for each size of NH1 and NH2, NV kept at 2/4 um, schematic at tt | `nh_size.md` | "Space constant at the dim end, attempt 2: shorter NH1 and NH2" |
| `split.py` | couplings split into a narrow part on VGV and a wide part switched by VGH, schematic | `split.md` | "Space constant at the dim end, attempt 3: split couplings on VGV" |

`window.py` holds what they share: the bounds read from `signoff/pixel.limits.toml`, the margin and window arithmetic, and the ladder scan, which runs the sign-off's own ladder deck (`rowsa.ladder.transistor_ladder`) with one case for each VGH. Every run gets its own folder under `build/runs/dim_end/`, and a scan runs three ngspice jobs at a time with one thread each, gmin 1e-15 and the combined library's plain process corners. The tests are in `tests/test_dim_end_study.py`.

```
make layout && signoff extract signoff/pixel.toml
cd studies/dim_end
../../.venv/bin/python cause.py > cause.md
../../.venv/bin/python vgh.py --netlist ../../build/extracted/pixel.spice
../../.venv/bin/python nh_size.py > nh_size.md
../../.venv/bin/python split.py > split.md
```

`cause.md` and `vgh_attempt1.md` were run on the design before the change (NH1 and NH2 at 2/4 um), and `cause_nh_1.5_3.md` on the kept one (`cause.py --label nh-1.5-3`). `cause.py --design` and `--extracted` take another design and its extracted pixel.
