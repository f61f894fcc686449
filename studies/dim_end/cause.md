Dim end of the ladder, tt, schematic unless named, VGV 3 V and VGH 2.8873 V

Single devices at the node voltage of each level (copies b and c of the probe deck, copy a for Gh and Gv)

| level | node (V) | NV n_s | NV kappa | NH current / NV | NH kappa | Gh/Gv at Vds 0 | lambda, closed form | lambda, ladder |
|---|---|---|---|---|---|---|---|---|
| 1p | 2.1128 | 1.170 | 0.697 | 0.0261 | 0.958 | 0.0212 | 0.2568 | 0.2574 |
| 10p | 2.0366 | 1.450 | 0.560 | 0.0633 | 0.746 | 0.0638 | 0.3486 |  |
| 100p | 1.9470 | 1.543 | 0.525 | 0.0963 | 0.561 | 0.1035 | 0.4084 | 0.4084 |
| 1n | 1.8546 | 1.553 | 0.522 | 0.1031 | 0.523 | 0.1116 | 0.4192 |  |
| 10n | 1.7631 | 1.511 | 0.537 | 0.1010 | 0.520 | 0.1058 | 0.4114 | 0.4114 |

NH's local kappa (UT dln I/dVg, saturated) against its own current, at the source voltages of the 1 pA and 10 nA nodes

| NH current (A) | source 2.1128 V | source 1.7631 V |
|---|---|---|
| 1e-14 | 1.014 | 0.997 |
| 1e-13 | 0.895 | 0.894 |
| 1e-12 | 0.706 | 0.714 |
| 1e-11 | 0.561 | 0.559 |
| 1e-10 | 0.529 | 0.521 |
| 1e-09 | 0.528 | 0.520 |
| 1e-08 | 0.544 | 0.537 |

Conductances at the node against Gv (copy a), S; the junctions with the extracted areas

| level | Gv | Gh (NH1) | emitters | NV, NH1, NH2 and NSF bulks, schematic | the same, extracted areas | DC into the emitters (A) |
|---|---|---|---|---|---|---|
| 1p | 3.593e-11 | 0.0212 Gv | 2.29e-04 Gv | 1.06e-04 Gv | 1.06e-04 Gv | -2.716e-14 |
| 10p | 2.689e-10 | 0.0638 Gv | 3.06e-05 Gv | 1.42e-05 Gv | 1.42e-05 Gv | -2.653e-14 |
| 100p | 2.507e-09 | 0.1035 Gv | 3.28e-06 Gv | 1.51e-06 Gv | 1.51e-06 Gv | -2.579e-14 |
| 1n | 2.490e-08 | 0.1116 Gv | 3.30e-07 Gv | 1.16e-07 Gv | 1.15e-07 Gv | -2.503e-14 |
| 10n | 2.559e-07 | 0.1058 Gv | 3.21e-08 Gv | 1.20e-07 Gv | 1.20e-07 Gv | -2.428e-14 |

Ladder at Gh = 0.1 Gv with each change (16 nodes, small-signal, the sign-off's deck)

| pixel | 1p | 100p | 10n |
|---|---|---|---|
| the schematic pixel as committed | 0.2574 | 0.4084 | 0.4114 |
| emitters taken out, the ideal sink alone draws the light | 0.2567 | 0.4083 | 0.4114 |
| NSF taken out | 0.2569 | 0.4084 | 0.4114 |
| NV, NH1, NH2 and NSF with the extracted junction areas | 0.2560 | 0.4083 | 0.4114 |
| 1e-15 S more across every junction on the node and the base | 0.2581 | 0.4084 | 0.4114 |
| the extracted pixel (signoff extract) | 0.2554 | 0.4083 | 0.4114 |
