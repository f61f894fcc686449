Dim end of the ladder, tt, schematic unless named, VGV 3 V and VGH 2.8873 V

Single devices at the node voltage of each level (copies b and c of the probe deck, copy a for Gh and Gv)

| level | node (V) | NV n_s | NV kappa | NH current / NV | NH kappa | Gh/Gv at Vds 0 | lambda, closed form | lambda, ladder |
|---|---|---|---|---|---|---|---|---|
| 1p | 2.1128 | 1.170 | 0.697 | 0.0899 | 0.773 | 0.0727 | 0.3632 | 0.3632 |
| 10p | 2.0366 | 1.450 | 0.560 | 0.1089 | 0.587 | 0.1092 | 0.4159 |  |
| 100p | 1.9470 | 1.543 | 0.525 | 0.1149 | 0.528 | 0.1226 | 0.4333 | 0.4333 |
| 1n | 1.8546 | 1.553 | 0.522 | 0.1153 | 0.518 | 0.1239 | 0.4348 |  |
| 10n | 1.7631 | 1.511 | 0.537 | 0.1114 | 0.518 | 0.1156 | 0.4244 | 0.4244 |

NH's local kappa (UT dln I/dVg, saturated) against its own current, at the source voltages of the 1 pA and 10 nA nodes

| NH current (A) | source 2.1128 V | source 1.7631 V |
|---|---|---|
| 1e-14 | 0.919 | 0.906 |
| 1e-13 | 0.775 | 0.784 |
| 1e-12 | 0.592 | 0.596 |
| 1e-11 | 0.532 | 0.526 |
| 1e-10 | 0.524 | 0.516 |
| 1e-09 | 0.526 | 0.518 |
| 1e-08 | 0.543 | 0.535 |

Conductances at the node against Gv (copy a), S; the junctions with the extracted areas

| level | Gv | Gh (NH1) | emitters | NV, NH1, NH2 and NSF bulks, schematic | the same, extracted areas | DC into the emitters (A) |
|---|---|---|---|---|---|---|
| 1p | 3.594e-11 | 0.0727 Gv | 2.29e-04 Gv | 1.06e-04 Gv | 1.06e-04 Gv | -2.716e-14 |
| 10p | 2.688e-10 | 0.1092 Gv | 3.06e-05 Gv | 1.42e-05 Gv | 1.42e-05 Gv | -2.653e-14 |
| 100p | 2.508e-09 | 0.1226 Gv | 3.28e-06 Gv | 1.51e-06 Gv | 1.51e-06 Gv | -2.579e-14 |
| 1n | 2.490e-08 | 0.1239 Gv | 3.30e-07 Gv | 1.16e-07 Gv | 1.15e-07 Gv | -2.503e-14 |
| 10n | 2.559e-07 | 0.1156 Gv | 3.21e-08 Gv | 1.20e-07 Gv | 1.20e-07 Gv | -2.428e-14 |

Ladder at Gh = 0.1 Gv with each change (16 nodes, small-signal, the sign-off's deck)

| pixel | 1p | 100p | 10n |
|---|---|---|---|
| the schematic pixel as committed | 0.3632 | 0.4333 | 0.4244 |
| emitters taken out, the ideal sink alone draws the light | 0.3626 | 0.4333 | 0.4244 |
| NSF taken out | 0.3631 | 0.4333 | 0.4244 |
| NV, NH1, NH2 and NSF with the extracted junction areas | 0.3621 | 0.4333 | 0.4244 |
| 1e-15 S more across every junction on the node and the base | 0.3638 | 0.4333 | 0.4244 |
| the extracted pixel (signoff extract) | 0.3619 | 0.4333 | 0.4244 |
