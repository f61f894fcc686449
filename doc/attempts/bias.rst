Log slope, attempt 2: the bias point
====================================

Can NV's bias point alone bring the pixel under the log slope ceiling? The row
``log_slope_max`` asks for at most 70 mV per decade in every decade of
photocurrent from 1 pA to 10 nA at the network node, at tt, ss and ff after
extraction. The committed pixel, with VGV at 3.0 V and NV's drain on AVDD at
3.3 V, gives 77.40, 89.77, 92.37 and 91.56 mV per decade at tt and 92.41 mV in
its worst decade (100 pA to 1 nA at ss). This attempt moves VGV over 1.5 to
3.3 V and NV's drain over 1.5 to 3.3 V and keeps every size. It does not reach
the row. Over every variant the greatest decade stays between 91.55 and
92.43 mV, and the best variant that holds every other row in the whole
sign-off (VGV 2.7 V) gives 92.36 mV.

Why the bias point could matter
-------------------------------

The plan's hand analysis gives S = n_s UT ln 10 for the node's slope (Rowsa
architecture, "Log slope"). For the kit's model the useful form is

    S = n_g UT ln 10 / (1 + gmbs/gm)

where n_g = Id / (gm UT) is NV's gate slope factor and gmbs/gm its body factor
at the operating point, because the gate is fixed and the source moves. NV at
2/4 um uses the BSIM4 bin ``nhv_model.38`` of ``sky130_fd_pr__nfet_g5v0d10v5``.
That bin has MINV = 0, which sets the moderate-inversion factor m* to 0.5 in
the model's Vgsteff. Deep below threshold n_g is the model's subthreshold factor
n. Closer to threshold the term m* dominates the denominator of Vgsteff, and
n_g becomes n / m* = 2n. The change falls where the other denominator term,
n Coxe sqrt(2 phi_s / (q NDEP eps_si)) exp(-((1 - m*)(VGS - VTH) - VOFF') / (n UT)),
equals m*. With the bin's NFACTOR 0.9469, CIT -8e-4, VOFF -0.2061 V,
VOFFL -4.26e-7 m (VOFF' = -0.317 V at Leff = 3.847 um), TOXE 11.6 nm and
NDEP 1.7e17 cm-3, that is at VGS - VTH = -0.56 V.

A bias change cannot move that point relative to VTH. From the bin's values it
sits at -0.548 V for VSB = 0.5 V and at -0.562 V for VSB = 2.3 V. What a lower
VGV can do is lower the node, and with it NV's VSB. A thinner depletion layer
raises n (0.945 at VSB = 2.3 V, 1.060 at 0.5 V), and the current at the change
rises with it, by about five times over that span. The two slope levels do not
move much, because the body factor rises together with n (deep level 46.6 to
47.0 mV per decade, upper level 93.2 to 94.1 mV). The drain reaches VTH only
through DIBL, ETA0 = 0.032 times 0.5 / (cosh(DSUB Leff / lt0) - 1). With DSUB =
0.504 and lt0 of about 52 nm that factor is about e^-37 at this length, so the
drain can act only through the output conductance, which scales NV's current by
nearly the same factor at every level.

So the hand analysis gave the lowest decade a chance, because it straddles the
change, and gave the upper three decades none. The attempt was still worth
recording with the kit's models, because n, the body factor and the change
point all move with VSB at once, and the plan's probes covered VGV 2.6 to 3.3 V
and one point at 1.5 V.

What was run
------------

The study script ``studies/log_slope/bias.py`` makes one copy of
``design/pixel.toml`` for each VGV from 1.5 to 3.3 V in 0.1 V steps, each in
its own folder under ``build/runs/log_slope_bias/``. For each copy it runs the
tool's fit at tt, ss and ff and then ``rowsa size pixel --write`` on the copy
with that fit, so both stored VGH values move with VGV as they would in the
design. At every corner it then runs, with one thread per ngspice run and at
most two runs at a time:

* the log slope bench, rendered by the tool from the copy, on the schematic
  pixel and on the extracted one,
* the settle bench on the extracted pixel, for the column output at 1 pA and
  10 nA (2 uA column bias, 1 pF, the 600 nA keeper replica) and the settle time,
* the ladder bench on the extracted pixel, for both space constants, where the
  copy could be sized,
* a deck of our own that repeats the log slope bench with NV's drain on a
  source of its own and prints NV's operating point at each current.

The extracted pixel is the committed layout, drawn by ``make layout`` and
extracted by ``signoff extract signoff/pixel.toml``. A bias does not change the
layout, so one extraction serves every variant, and ``geometry()`` gives 20 x
20 um for every copy. The decks load the kit's combined library with ``.lib``
at the plain process corners and set gmin to 1e-15. At VGV 3.0 V the log slope
bench gives the sign-off's figures to within 0.03 mV. The column outputs are
within 0.7 mV of the sign-off's at ss and ff, where the sign-off also sets the
resistor and capacitor corners (0.4001 V against 0.39943 V at VGV 2.6 V and
ss).

Our drain deck copies the pixel netlist, schematic or extracted, with NV's
drain moved from AVDD to a new port, and applies the bench's method (one pixel,
neighbours on its own node, SEL low, VKEEP at AGND, a sink of 1 pA to 10 nA on
the node). With the drain on 3.3 V it gave the bench's decades to within 0.05
mV over all 114 pairs of runs. The drain was swept from 3.3 to 1.5 V in 0.1 V
steps at VGV 3.0 V (the committed bias) and at VGV 1.5 V, where NV stays
saturated over the whole drain range.

The tool's fit needed two changes of sweep range to reach the whole VGV range,
and the study makes them in its own process only. The source sweep starts at 0
V instead of 1 V, because at low VGV the node sits below 1 V at 10 nA. The gate
sweep starts 0.15 V below VGV instead of 0.4 V. With the tool's own start,
``rowsa fit --corners tt`` on a copy at VGV 2.2 V refuses ("gate sweep: the
current is not positive at every point"), because its first gate points carry
under 1 pA, which the solver leaves as noise. A first run of this study with
the tool's own start met the same refusal at VGV 2.1 to 2.4 V at every corner.
Both sweeps keep their 5 mV grid, and at VGV 3.0 V the study's fit equals the
committed fit (the script checks kappa, the specific current and n_s to 0.1%).
At VGV 1.5 and 1.6 V the fit still refuses at every corner, because ln(I) bends
by more than 0.05 over the kappa window from 10 pA to 1 nA. The change of slope
has moved into that window, so ``rowsa size pixel`` cannot store VGH there and
the ladder was not run.

Log slope against VGV
---------------------

Each decade is named by its lower end (1p is 1 to 10 pA). Extracted pixel, log
slope bench, study run of ``studies/log_slope/bias.py``, mV per decade:

=======  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========
VGV (V)  tt 1p  tt 10p  tt 100p  tt 1n  ss 1p  ss 10p  ss 100p  ss 1n  ff 1p  ff 10p  ff 100p  ff 1n  greatest
=======  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========
1.5      70.18  86.19   91.59    91.37  70.13  86.16   91.61    91.36  70.24  86.21   91.58    91.38  91.61 ss
1.6      70.84  86.61   91.71    91.41  70.81  86.60   91.73    91.40  70.89  86.63   91.70    91.42  91.73 ss
1.7      71.48  86.99   91.82    91.45  71.45  86.99   91.84    91.44  71.52  87.00   91.80    91.45  91.84 ss
1.8      72.07  87.34   91.91    91.48  72.06  87.34   91.93    91.47  72.11  87.35   91.88    91.48  91.93 ss
1.9      72.65  87.67   91.98    91.50  72.63  87.66   92.01    91.50  72.67  87.66   91.96    91.51  92.01 ss
2.0      73.20  87.95   92.05    91.53  73.18  87.96   92.08    91.52  73.20  87.94   92.03    91.53  92.08 ss
2.1      73.72  88.22   92.11    91.54  73.71  88.23   92.13    91.54  73.72  88.20   92.09    91.54  92.13 ss
2.2      74.19  88.46   92.16    91.55  74.22  88.47   92.19    91.55  74.20  88.44   92.13    91.56  92.19 ss
2.3      74.66  88.68   92.20    91.56  74.68  88.69   92.23    91.56  74.67  88.65   92.18    91.56  92.23 ss
2.4      75.12  88.87   92.25    91.56  75.15  88.89   92.27    91.57  75.12  88.86   92.21    91.57  92.27 ss
2.5      75.52  89.06   92.27    91.57  75.56  89.08   92.30    91.57  75.53  89.03   92.25    91.57  92.30 ss
2.6      75.96  89.22   92.31    91.57  75.96  89.25   92.33    91.57  75.93  89.20   92.27    91.58  92.33 ss
2.7      76.33  89.37   92.33    91.57  76.34  89.41   92.36    91.56  76.32  89.35   92.30    91.57  92.36 ss
2.8      76.68  89.52   92.35    91.57  76.74  89.55   92.38    91.56  76.67  89.49   92.32    91.56  92.38 ss
2.9      77.04  89.65   92.37    91.56  77.07  89.69   92.39    91.56  77.04  89.62   92.34    91.56  92.39 ss
3.0      77.40  89.77   92.37    91.56  77.40  89.80   92.41    91.56  77.35  89.73   92.35    91.56  92.41 ss
3.1      77.69  89.88   92.38    91.55  77.74  89.91   92.42    91.55  77.66  89.84   92.36    91.55  92.42 ss
3.2      77.98  89.98   92.40    91.54  78.07  90.02   92.42    91.54  77.94  89.95   92.37    91.54  92.42 ss
3.3      78.28  90.07   92.40    91.53  78.34  90.11   92.43    91.53  78.26  90.04   92.37    91.53  92.43 ss
=======  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========

The same on the schematic pixel:

=======  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========
VGV (V)  tt 1p  tt 10p  tt 100p  tt 1n  ss 1p  ss 10p  ss 100p  ss 1n  ff 1p  ff 10p  ff 100p  ff 1n  greatest
=======  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========
1.5      69.10  86.04   91.58    91.36  69.05  86.01   91.59    91.35  69.15  86.06   91.56    91.37  91.59 ss
1.6      69.75  86.46   91.70    91.41  69.72  86.44   91.72    91.40  69.80  86.48   91.68    91.42  91.72 ss
1.7      70.38  86.84   91.80    91.44  70.34  86.84   91.82    91.44  70.42  86.85   91.78    91.45  91.82 ss
1.8      70.97  87.19   91.89    91.47  70.95  87.19   91.91    91.47  70.98  87.19   91.87    91.48  91.91 ss
1.9      71.52  87.51   91.96    91.50  71.51  87.51   92.00    91.49  71.56  87.50   91.95    91.50  92.00 ss
2.0      72.07  87.80   92.03    91.52  72.06  87.80   92.06    91.52  72.08  87.79   92.01    91.53  92.06 ss
2.1      72.59  88.06   92.09    91.53  72.55  88.08   92.12    91.53  72.58  88.05   92.07    91.54  92.12 ss
2.2      73.06  88.29   92.15    91.54  73.07  88.32   92.17    91.54  73.08  88.28   92.12    91.54  92.17 ss
2.3      73.54  88.51   92.19    91.56  73.55  88.54   92.21    91.56  73.50  88.50   92.16    91.56  92.21 ss
2.4      73.98  88.71   92.23    91.56  73.96  88.74   92.25    91.56  73.98  88.69   92.20    91.57  92.25 ss
2.5      74.40  88.90   92.25    91.57  74.39  88.92   92.29    91.57  74.38  88.87   92.23    91.57  92.29 ss
2.6      74.77  89.07   92.29    91.56  74.81  89.09   92.31    91.57  74.77  89.04   92.26    91.56  92.31 ss
2.7      75.16  89.22   92.31    91.57  75.19  89.25   92.34    91.56  75.17  89.19   92.28    91.57  92.34 ss
2.8      75.52  89.36   92.33    91.56  75.53  89.39   92.36    91.56  75.50  89.33   92.30    91.56  92.36 ss
2.9      75.88  89.49   92.35    91.56  75.91  89.51   92.38    91.56  75.85  89.46   92.32    91.56  92.38 ss
3.0      76.21  89.60   92.37    91.55  76.25  89.64   92.39    91.55  76.16  89.58   92.33    91.56  92.39 ss
3.1      76.54  89.71   92.38    91.54  76.56  89.75   92.40    91.55  76.49  89.68   92.34    91.55  92.40 ss
3.2      76.81  89.82   92.38    91.54  76.83  89.85   92.41    91.54  76.74  89.78   92.35    91.54  92.41 ss
3.3      77.05  89.91   92.39    91.52  77.13  89.94   92.42    91.52  77.04  89.88   92.35    91.53  92.42 ss
=======  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========

Lowering VGV from 3.3 to 1.5 V takes the lowest decade from 78.3 to 70.1 mV,
but it never reaches 70 mV, and the three upper decades stay between 86.2 and
92.4 mV. The greatest decade falls by 0.8 mV over the whole range, and the top
decade (1 to 10 nA) by 0.2 mV. The plan's probe had found 1.5 mV at the top
decade for VGV 1.5 V. The schematic pixel reads about 1.1 mV lower in the
lowest decade, because the extracted NV and NH carry source and drain junction
areas that leak into the node. The corners differ by 0.13 mV at most in any
decade.

Column output, VGH and the other rows
-------------------------------------

Worst corner of each figure, extracted pixel, same study run. The lambda columns
give the corner nearest its limit. "rows missed" lists every row this study
measures that the variant misses (fill factor and fixed-pattern noise are not
in it).

=======  ==========  ============  =========  ===========  =============  ============  ===========  ==========  ===============================================================
VGV (V)  VGH r1 (V)  VGH r0p1 (V)  lambda r1  lambda r0p1  out 10 nA (V)  out 1 pA (V)  settle (ns)  pitch (um)  rows missed
=======  ==========  ============  =========  ===========  =============  ============  ===========  ==========  ===============================================================
1.5      not sized   not sized     no fit     no fit       -0.207         0.141         270          20 x 20     log_slope_max, lambda_ratio_1, lambda_ratio_0p1, column_out_low
1.6      not sized   not sized     no fit     no fit       -0.164         0.200         245          20 x 20     log_slope_max, lambda_ratio_1, lambda_ratio_0p1, column_out_low
1.7      1.7000      1.5819        1.0701     0.4100       -0.118         0.261         228          20 x 20     log_slope_max, column_out_low
1.8      1.8000      1.6824        1.0696     0.4099       -0.069         0.323         216          20 x 20     log_slope_max, column_out_low
1.9      1.9000      1.7829        1.0707     0.4097       -0.017         0.386         208          20 x 20     log_slope_max, column_out_low
2.0      2.0000      1.8834        1.0694     0.4097       0.037          0.450         202          20 x 20     log_slope_max, column_out_low
2.1      2.1000      1.9838        1.0682     0.4095       0.094          0.514         199          20 x 20     log_slope_max, column_out_low
2.2      2.2000      2.0843        1.0679     0.4094       0.152          0.579         198          20 x 20     log_slope_max, column_out_low
2.3      2.3000      2.1847        1.0675     0.4093       0.212          0.645         198          20 x 20     log_slope_max, column_out_low
2.4      2.4000      2.2851        1.0674     0.4094       0.274          0.711         198          20 x 20     log_slope_max, column_out_low
2.5      2.5000      2.3855        1.0670     0.4091       0.336          0.778         199          20 x 20     log_slope_max, column_out_low
2.6      2.6000      2.4859        1.0669     0.4093       0.400          0.845         199          20 x 20     log_slope_max
2.7      2.7000      2.5863        1.0666     0.4091       0.465          0.913         200          20 x 20     log_slope_max
2.8      2.8000      2.6867        1.0666     0.4094       0.530          0.981         200          20 x 20     log_slope_max
2.9      2.9000      2.7870        1.0664     0.4091       0.596          1.049         201          20 x 20     log_slope_max
3.0      3.0000      2.8873        1.0665     0.4091       0.662          1.118         202          20 x 20     log_slope_max
3.1      3.1000      2.9877        1.0668     0.4096       0.729          1.187         202          20 x 20     log_slope_max
3.2      3.2000      3.0880        1.0666     0.4093       0.796          1.256         203          20 x 20     log_slope_max
3.3      3.3000      3.1883        1.0670     0.4096       0.863          1.326         203          20 x 20     log_slope_max
=======  ==========  ============  =========  ===========  =============  ============  ===========  ==========  ===============================================================

The column output follows VGV at about 0.66 V per volt, so VGV sets the
column range and nothing else does. The low end reaches 0.4 V at VGV 2.6 V in
the study, and the whole sign-off at VGV 2.6 V reads 0.39943 V at ss, just
under the row. VGV 2.7 V holds it with 64 mV to spare. The high end stays
under 1.4 V up to VGV 3.3 V. The usable window is therefore 2.7 to 3.3 V,
a little wider than the plan's 2.9 to 3.3 V (Rowsa architecture, "Operation
and operating point").

Both VGH values move with VGV through ``rowsa size pixel --write``. ``vgh_r1``
equals VGV at every point, and ``vgh_r0p1`` sits 118.1 mV (VGV 1.7 V) to
111.7 mV (VGV 3.3 V) below VGV, because the kappa fitted at tt rises from 0.504 to
0.533 as VGV rises. Gh/Gv therefore stays put, and both space constants hold
within 0.005 of the committed ones (1.0664 to 1.0707 and 0.4091 to 0.4100). The
settle time stays near 200 ns and rises to 270 ns at VGV 1.5 V, far inside
2000 ns.

Where the slope changes
-----------------------

NV's operating point in the pixel at tt on the schematic (drain on AVDD), the
share of the specific current that 10 nA takes at ss from each copy's fit, and
the centre of the decade above which NV alone is steeper than 70 mV per decade
(from the fit's source sweep, drain at 3.3 V):

=======  =============  ==============  ================  =================  ==================  =====================================
VGV (V)  node 1 pA (V)  node 10 nA (V)  VGS-VTH 1 pA (V)  VGS-VTH 10 nA (V)  10 nA / Ispec (ss)  NV alone over 70 mV from
=======  =============  ==============  ================  =================  ==================  =====================================
1.5      0.9262         0.5882          -0.550            -0.109             no fit              tt 2.8 pA, ss 2.82 pA, ff 2.78 pA
1.6      1.0026         0.6633          -0.548            -0.108             no fit              tt 2.55 pA, ss 2.57 pA, ff 2.54 pA
1.7      1.0795         0.7390          -0.546            -0.107             0.0179              tt 2.34 pA, ss 2.35 pA, ff 2.33 pA
1.8      1.1568         0.8153          -0.544            -0.107             0.0180              tt 2.16 pA, ss 2.16 pA, ff 2.15 pA
1.9      1.2345         0.8920          -0.542            -0.106             0.0180              tt 1.99 pA, ss 2 pA, ff 1.99 pA
2.0      1.3126         0.9692          -0.541            -0.105             0.0181              tt 1.85 pA, ss 1.85 pA, ff 1.84 pA
2.1      1.3912         1.0469          -0.539            -0.104             0.0181              tt 1.72 pA, ss 1.72 pA, ff 1.72 pA
2.2      1.4700         1.1250          -0.537            -0.104             0.0182              tt 1.6 pA, ss 1.6 pA, ff 1.6 pA
2.3      1.5493         1.2035          -0.536            -0.103             0.0182              tt 1.5 pA, ss 1.5 pA, ff 1.5 pA
2.4      1.6289         1.2824          -0.534            -0.103             0.0182              tt 1.4 pA, ss 1.4 pA, ff 1.4 pA
2.5      1.7088         1.3617          -0.533            -0.102             0.0183              tt 1.32 pA, ss 1.32 pA, ff 1.32 pA
2.6      1.7890         1.4413          -0.531            -0.102             0.0183              tt 1.24 pA, ss 1.24 pA, ff 1.24 pA
2.7      1.8695         1.5213          -0.530            -0.101             0.0184              tt 1.17 pA, ss 1.17 pA, ff 1.17 pA
2.8      1.9504         1.6016          -0.529            -0.101             0.0184              tt 1.1 pA, ss 1.1 pA, ff 1.11 pA
2.9      2.0314         1.6822          -0.528            -0.100             0.0185              tt 1.05 pA, ss 1.04 pA, ff 1.05 pA
3.0      2.1128         1.7631          -0.526            -0.100             0.0185              tt 0.992 pA, ss 0.987 pA, ff 0.995 pA
3.1      2.1944         1.8443          -0.525            -0.099             0.0186              tt 0.939 pA, ss 0.935 pA, ff 0.944 pA
3.2      2.2763         1.9257          -0.524            -0.099             0.0186              tt 0.893 pA, ss 0.888 pA, ff 0.897 pA
3.3      2.3584         2.0075          -0.523            -0.098             0.0186              tt 0.849 pA, ss 0.844 pA, ff 0.853 pA
=======  =============  ==============  ================  =================  ==================  =====================================

Over the whole VGV range, 1 pA puts NV at VGS - VTH = -0.52 to -0.55 V and
10 nA at -0.10 to -0.11 V. The four decades therefore sit between the change
at about -0.56 V and threshold, where the gate slope factor is 2n, and only the
bottom of the lowest decade reaches into the knee. By the fitted specific
current NV is in weak inversion throughout. 10 nA is 0.018 to 0.019 of the
specific current at ss, which keeps the plan's bound of 0.1 with a margin of
5.4 to 5.6 times, and VGV hardly changes it. The high slope is therefore
not moderate inversion. It is the model's subthreshold interpolation with
MINV = 0, whose doubled factor reaches 0.56 V below VTH.

NV alone turns steeper than 70 mV per decade for decades centred above 0.85 pA
at VGV 3.3 V and above 2.8 pA at VGV 1.5 V. The whole VGV range moves that
point by half a decade. For every decade up to 10 nA to stay at or under
70 mV it would have to sit above about 3 nA, three decades higher than the
lowest VGV puts it.

The same operating point current by current, at the committed VGV and at the
lowest one:

=======  =======  ===========  ============  ==========  =======  ==========================  ===========  ==========================
VGV (V)  current  VGS-VTH (V)  vgsteff (mV)  Id/(gm UT)  gmbs/gm  ln10 Id/(gm+gmbs+gds) (mV)  decade (mV)  node per V of drain (mV/V)
=======  =======  ===========  ============  ==========  =======  ==========================  ===========  ==========================
1.5      1pA      -0.550       0.0008        1.373       0.312    62.28                       69.10        0.501
1.5      10pA     -0.461       0.0076        1.781       0.324    80.07                       86.04        0.631
1.5      100pA    -0.349       0.0763        2.021       0.332    90.31                       91.58        0.692
1.5      1nA      -0.230       0.7590        2.066       0.334    92.18                       91.36        0.682
1.5      10nA     -0.109       6.8837        2.013       0.335    89.74                                    0.603
3.0      1pA      -0.526       0.0008        1.435       0.226    69.68                       76.18        0.908
3.0      10pA     -0.434       0.0072        1.787       0.231    86.38                       89.60        1.078
3.0      100pA    -0.325       0.0715        1.904       0.232    91.90                       92.37        1.094
3.0      1nA      -0.212       0.7084        1.916       0.233    92.48                       91.55        1.046
3.0      10nA     -0.100       6.4285        1.864       0.233    89.97                                    0.923
=======  =======  ===========  ============  ==========  =======  ==========================  ===========  ==========================

The gate slope factor climbs from 1.37 to 1.44 at 1 pA to 1.90 to 2.07 at
100 pA and 1 nA, which is 2n from the model's formula (1.92 at VSB = 1.95 V,
2.08 at 0.7 V). The body factor gmbs/gm rises from 0.23 to 0.33 as VSB falls,
so the local slope ln 10 Id / (gm + gmbs + gds) stays at 89.7 to 92.5 mV from
100 pA to 10 nA at both VGV values. This is the reason a lower VGV buys so
little in the upper decades.

NV's drain voltage
------------------

Extracted pixel, our drain deck, same study run, mV per decade. At VGV 1.5 V
the node sits between 0.59 and 0.93 V, so NV stays saturated for every drain
voltage tried:

=========  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========  ========
drain (V)  tt 1p  tt 10p  tt 100p  tt 1n  ss 1p  ss 10p  ss 100p  ss 1n  ff 1p  ff 10p  ff 100p  ff 1n  greatest  least
=========  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========  ========
3.3        70.18  86.19   91.60    91.37  70.14  86.16   91.61    91.36  70.24  86.21   91.58    91.38  91.61 ss  70.14 ss
3.2        70.20  86.19   91.59    91.36  70.15  86.17   91.61    91.35  70.25  86.22   91.58    91.37  91.61 ss  70.15 ss
3.1        70.21  86.20   91.59    91.35  70.16  86.18   91.61    91.34  70.25  86.22   91.58    91.36  91.61 ss  70.16 ss
3.0        70.23  86.21   91.59    91.34  70.18  86.18   91.61    91.33  70.27  86.23   91.58    91.35  91.61 ss  70.18 ss
2.9        70.24  86.21   91.59    91.33  70.19  86.19   91.61    91.32  70.29  86.24   91.58    91.34  91.61 ss  70.19 ss
2.8        70.25  86.22   91.59    91.32  70.20  86.19   91.60    91.32  70.30  86.24   91.57    91.33  91.60 ss  70.20 ss
2.7        70.27  86.22   91.59    91.32  70.22  86.20   91.60    91.31  70.31  86.25   91.57    91.33  91.60 ss  70.22 ss
2.6        70.29  86.23   91.59    91.31  70.23  86.21   91.60    91.30  70.34  86.25   91.57    91.32  91.60 ss  70.23 ss
2.5        70.30  86.24   91.58    91.30  70.25  86.21   91.60    91.29  70.35  86.26   91.57    91.31  91.60 ss  70.25 ss
2.4        70.32  86.25   91.58    91.29  70.26  86.22   91.60    91.28  70.36  86.27   91.57    91.30  91.60 ss  70.26 ss
2.3        70.34  86.25   91.58    91.28  70.28  86.23   91.59    91.27  70.38  86.28   91.56    91.29  91.59 ss  70.28 ss
2.2        70.35  86.26   91.58    91.27  70.30  86.24   91.59    91.26  70.40  86.28   91.56    91.28  91.59 ss  70.30 ss
2.1        70.37  86.26   91.57    91.25  70.31  86.24   91.59    91.25  70.42  86.29   91.56    91.27  91.59 ss  70.31 ss
2.0        70.38  86.27   91.57    91.24  70.33  86.25   91.59    91.23  70.43  86.29   91.55    91.25  91.59 ss  70.33 ss
1.9        70.39  86.28   91.56    91.23  70.35  86.25   91.58    91.22  70.45  86.30   91.55    91.24  91.58 ss  70.35 ss
1.8        70.43  86.28   91.56    91.22  70.37  86.26   91.57    91.21  70.48  86.31   91.54    91.23  91.57 ss  70.37 ss
1.7        70.45  86.29   91.55    91.20  70.38  86.27   91.57    91.19  70.50  86.31   91.54    91.21  91.57 ss  70.38 ss
1.6        70.47  86.29   91.54    91.18  70.42  86.27   91.56    91.17  70.51  86.32   91.53    91.19  91.56 ss  70.42 ss
1.5        70.49  86.29   91.53    91.16  70.43  86.27   91.55    91.16  70.54  86.32   91.52    91.17  91.55 ss  70.43 ss
=========  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========  ========

At the committed VGV of 3.0 V:

=========  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========  ========
drain (V)  tt 1p  tt 10p  tt 100p  tt 1n  ss 1p  ss 10p  ss 100p  ss 1n  ff 1p  ff 10p  ff 100p  ff 1n  greatest  least
=========  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========  ========
3.3        77.39  89.77   92.37    91.56  77.44  89.80   92.41    91.56  77.36  89.73   92.35    91.56  92.41 ss  77.36 ff
3.2        77.40  89.77   92.37    91.54  77.44  89.80   92.41    91.54  77.38  89.74   92.34    91.55  92.41 ss  77.38 ff
3.1        77.39  89.77   92.37    91.53  77.44  89.80   92.40    91.53  77.41  89.74   92.33    91.54  92.40 ss  77.39 tt
3.0        77.43  89.77   92.36    91.52  77.51  89.80   92.39    91.52  77.42  89.74   92.33    91.52  92.39 ss  77.42 ff
2.9        77.46  89.77   92.35    91.50  77.49  89.80   92.38    91.50  77.42  89.75   92.32    91.50  92.38 ss  77.42 ff
2.8        77.48  89.76   92.34    91.49  77.52  89.80   92.37    91.49  77.45  89.73   92.31    91.49  92.37 ss  77.45 ff
2.7        77.49  89.76   92.33    91.46  77.53  89.80   92.36    91.47  77.45  89.73   92.30    91.46  92.36 ss  77.45 ff
2.6        77.50  89.75   92.31    91.44  77.53  89.79   92.34    91.45  77.46  89.71   92.28    91.45  92.34 ss  77.46 ff
2.5        77.52  89.73   92.29    91.42  77.55  89.77   92.32    91.42  77.49  89.70   92.25    91.41  92.32 ss  77.49 ff
2.4        77.50  89.69   92.25    91.38  77.54  89.73   92.29    91.39  77.43  89.64   92.22    91.37  92.29 ss  77.43 ff
2.3        77.32  89.57   92.19    91.33  77.42  89.64   92.24    91.34  77.16  89.50   92.13    91.33  92.24 ss  77.16 ff
2.2        75.77  89.13   92.04    91.25  76.52  89.33   92.11    91.26  74.43  88.86   91.94    91.23  92.11 ss  74.43 ff
2.1        53.63  85.36   91.45    91.06  62.52  87.11   91.69    91.12  43.00  82.28   91.09    91.00  91.69 ss  43.00 ff
2.0        10.70  50.48   86.23    90.39  16.50  61.80   88.65    90.63  6.73   38.78   82.12    90.00  90.63 ss  6.73 ff
1.9        1.02   9.00    46.44    84.02  1.69   13.99   58.24    86.93  0.61   5.66    34.88    79.14  86.93 ss  0.61 ff
1.8        0.09   0.86    7.78     41.82  0.14   1.44    12.13    53.39  0.05   0.52    4.89     31.05  53.39 ss  0.05 ff
1.7        0.01   0.08    0.84     7.57   0.01   0.14    1.32     11.22  0.01   0.05    0.55     5.15   11.22 ss  0.01 tt
1.6        0.00   0.02    0.17     1.68   0.00   0.02    0.23     2.17   0.00   0.02    0.13     1.34   2.17 ss   0.00 tt
1.5        0.00   0.01    0.08     0.76   0.00   0.01    0.09     0.89   0.00   0.01    0.06     0.67   0.89 ss   0.00 tt
=========  =====  ======  =======  =====  =====  ======  =======  =====  =====  ======  =======  =====  ========  ========

While NV is saturated the drain does almost nothing. From 3.3 to 1.5 V at VGV
1.5 V every decade moves by at most 0.31 mV, and from 3.3 to 2.5 V at VGV 3.0 V
by at most 0.15 mV. The node moves by 0.5 to 1.1 mV per volt of drain (the last
column of the operating-point table), nearly the same at every current, which
is the output conductance and not a threshold shift. Below about 2.3 V at VGV
3.0 V the drain meets the node of the lowest currents (2.11 V at 1 pA), NV
leaves saturation, and the node follows the drain. The lowest decades collapse
first (43.0 mV at ff with the drain at 2.1 V, under ``log_slope_min``), while
the top decade holds 90 mV down to a drain of 2.0 V. At 1.6 V and below every
decade is under 2.2 mV and the node no longer encodes light.

The lowest greatest decade that still holds ``log_slope_min`` is 92.11 mV, at
VGV 3.0 V with the drain at 2.2 V, where the 1 pA node is only 90 mV below the
drain and the lowest decade has already dropped to 74.4 mV at ff. That gain of
0.3 mV is the edge of saturation, not a lower slope. A separate drain supply for
NV would cost a twelfth port, one more 0.40 um power line in met1 and one more
in met2 through every cell (the layout writer's power width, with 0.30 and
0.28 um spacing), a supply held a fixed margin above the 1 pA node across
corners, and a pixel that stops encoding light if that margin is lost. It was
not drawn, so its effect on the pitch and the fill factor is not measured.

Best figure
-----------

=========================================  ============  =======================================
Variant                                    Greatest mV   Other rows
=========================================  ============  =======================================
Committed, VGV 3.0 V, drain on AVDD        92.41 (ss)    all met but fill factor (not measured)
VGV 1.5 V, drain 1.5 V, study              91.55 (ss)    column_out_low (-0.207 V), lambda rows
                                                         not measured (no fit)
VGV 1.5 V, study                           91.61 (ss)    column_out_low (-0.207 V), lambda rows
                                                         not measured (no fit)
VGV 3.0 V, drain 2.2 V, study              92.11 (ss)    needs a new port, not signed off
VGV 2.6 V, whole sign-off                  92.33 (ss)    column_out_low (0.39943 V at ss)
VGV 2.7 V, whole sign-off                  92.36 (ss)    all met but fill factor (not measured)
=========================================  ============  =======================================

The two copies at VGV 2.6 and 2.7 V were run through the whole sign-off,
because the study gave both a lower greatest decade than the committed design
with every other row it measures held. Each copy is the project with ``vgv``
changed, refitted by ``make committed``, resized by ``rowsa size pixel
--write`` and rebuilt by ``make committed layout signoff``. VGV 2.6 V ended
SIGNOFF FAIL on ``column_out_low``. VGV 2.7 V ended SIGNOFF OPEN with only the
pending rows ``log_slope_max`` and ``fill_factor`` failing. DRC, LVS, the
rebuilt check, the lock and the three planted faults passed in both.

=======================  =========  =========  =========  =========  =========  =========
Figure (extracted)       2.6 tt     2.6 ss     2.6 ff     2.7 tt     2.7 ss     2.7 ff
=======================  =========  =========  =========  =========  =========  =========
1 to 10 pA (mV/dec)      75.95      75.98      75.95      76.31      76.36      76.32
10 to 100 pA             89.22      89.26      89.19      89.37      89.41      89.35
100 pA to 1 nA           92.31      92.33      92.27      92.33      92.36      92.29
1 to 10 nA               91.57      91.58      91.57      91.57      91.57      91.57
lambda_ratio_1           1.06638    1.0668     1.06597    1.06623    1.06664    1.06584
lambda_ratio_0p1         0.408525   0.409086   0.407957   0.40858    0.409134   0.408058
settle (ns)              197.4      199.7      195.3      197.9      200.1      195.8
column_out_low (V)       0.476668   0.399431   0.555628   0.542024   0.463944   0.621774
column_out_high (V)      0.763944   0.683782   0.845746   0.830856   0.750031   0.91334
fpn_sigma (mV, stretch)  11.43                            11.48
pitch (um)               20 x 20                          20 x 20
=======================  =========  =========  =========  =========  =========  =========

The best figure of the attempt, the greatest decade at the worst corner of a
variant that meets every other row in the whole sign-off, is 92.36 mV at
VGV 2.7 V, 0.05 mV under the committed design and 22.4 mV over the row. It buys
nothing worth its cost, because it gives up 197 mV of the column's low margin
(0.464 V against 0.661 V at ss). The committed VGV stays, and the row stays on
the pending list at 92.41 mV. A bias point cannot meet it with these devices.
The upper three decades are set by the model's 2n region, which holds from
0.56 V below VTH to threshold, and the node's four decades fit inside it at
every VGV and drain voltage the cell can take.

Commands
--------

The figures above come from these commands, run in the project's root on the
committed design::

    make install
    make layout
    signoff extract signoff/pixel.toml
    .venv/bin/python studies/log_slope/bias.py
    taskset -c 6,7 .venv/bin/python studies/log_slope/bias.py --signoff 2.6
    taskset -c 6,7 .venv/bin/python studies/log_slope/bias.py --signoff 2.7

and the fit's refusal at VGV 2.2 V with the tool's own sweeps from::

    mkdir -p build/scratch/fit22
    sed 's/^vgv = 3.0000/vgv = 2.2000/' design/pixel.toml > build/scratch/fit22/pixel.toml
    PYTHONPATH=. .venv/bin/python -m rowsa.cli fit --corners tt --design build/scratch/fit22/pixel.toml -o -

The study prints its tables above in this form and exits non-zero if any
ngspice run fails, if our drain deck and the bench differ by more than 0.1 mV,
or if its fit at the committed VGV differs from the committed fit. It takes
about 30 minutes with two runs at a time. ``--vgv``, ``--drains``,
``--drain-at`` and ``--corners`` narrow it. ``--signoff VGV`` copies the
project (without ``.git`` and ``build``) to
``build/runs/log_slope_bias/signoff-vgv-*/project``, makes the copy as above
and leaves the sign-off's log beside it. ``taskset`` keeps the sign-off's own
parallel runs on two cores.

Not covered
-----------

Only VGV and NV's drain voltage were moved. The drain was swept at two values
of VGV, not over the whole grid. Temperature, AVDD and the keeper current were
not varied, and mismatch was sampled only by the two whole sign-offs (the fpn
row). The separate drain supply was simulated on a copy of the netlist but not
drawn. The hand analysis uses the bin's static parameters and leaves out the
narrow-width and DVT terms of VTH, so its -0.56 V is checked only against the
operating points in the tables.
