Space constant at the dim end, attempt 3: split couplings on VGV
================================================================

Each coupling becomes two devices in parallel. A narrow one, with a tenth of
NV's W/L, has its gate on VGV and is always on. A wide one, with the other
nine tenths, has its gate on VGH, which is switched between VGV (Gh = Gv) and
AGND (Gh = 0.1 Gv, the wide part off). Gh/Gv would then be a ratio of
geometry at NV's own gate voltage and should not depend on the light. On the
schematic the best split tried holds every lambda row, but its Gh = 0.1 Gv
level lies at 0.39 to 0.49 nodes depending on the corner, with a least margin
of 3.1% at ff. It does not beat attempt 2 and was not drawn.

The idea
--------

The cause study ("Space constant at the dim end, attempt 1: VGH centred on
the light range", "Why the ladder couples less at 1 pA") found that a fixed
VGH - VGV gives a Gh/Gv that depends on NH's own current, because the kit's
model changes NH's local kappa from 0.56 to 0.96 between the 100 pA and the
1 pA node. With both parts of a coupling at VGV, no gate offset is left to
amplify that change. The pixel needs no new line for it, because VGV already
reaches every pixel and VGH keeps its track, now as a switched line.

What was tried
--------------

NV is 2/4 um (W/L 0.5), so the narrow part needs W/L 0.05. The narrowest
device of the kit is 0.42 um wide, which makes a single narrow device 8.4 um
long, so we also tried stacks of shorter devices in series on the same gate.
The wide part is 1.8/4 um (W/L 0.45) in every case.

=============  ========================================  ==================
Split          Narrow part, on VGV                       Drawn W/L over NV
=============  ========================================  ==================
long           0.42/8.4 um                               0.100
stack          two 0.42/4.2 um in series                 0.100
long-0.5       0.5/10 um                                 0.100
stack-3        three 0.42/4.2 um in series               0.067
=============  ========================================  ==================

``studies/dim_end/split.py`` writes the schematic pixel with NH1 and NH2
replaced by the split, keeps the port list, and runs the sign-off's ladder
deck on it with VGH at 3.0 V (wide part on) and at 0 V (wide part off), at
1 pA, 100 pA and 10 nA and at tt, ss and ff. Stack-3 was added after the
first three, because those read above the Gh = 0.1 Gv ceiling, which meant
the narrow part carried more than its drawn share.

Figures
-------

From ``studies/dim_end/split.md`` (the runs at commit 27ff06f, schematic):

========  ======  ======  ======  ======  ======  ======  ======  =======  =======
Split     Corner  Gh = Gv                 Gh = 0.1 Gv             Least margin
--------  ------  ----------------------  ----------------------  ----------------
\         \       1 pA    100 pA  10 nA   1 pA    100 pA  10 nA   Gh = Gv  0.1 Gv
========  ======  ======  ======  ======  ======  ======  ======  =======  =======
long      tt      0.9478  1.1259  1.0586  0.3687  0.5352  0.4778  +13.3%   -6.1%
long      ss      0.9470  1.1219  1.0499  0.3789  0.5346  0.4679  +13.6%   -6.0%
long      ff      0.9521  1.1342  1.0700  0.3690  0.5453  0.4935  +12.7%   -8.1%
stack     tt      1.0191  1.1273  1.0598  0.5316  0.5383  0.4806  +13.2%   -6.7%
stack     ss      1.0042  1.1123  1.0446  0.5094  0.5133  0.4550  +14.4%   -1.8%
stack     ff      1.0406  1.1471  1.0787  0.5657  0.5725  0.5130  +11.7%   -13.5%
long-0.5  tt      0.9224  1.0917  1.0389  0.2779  0.4546  0.4287  +15.9%   -8.2%
long-0.5  ss      0.9188  1.0870  1.0313  0.2816  0.4523  0.4211  +16.3%   -7.0%
long-0.5  ff      0.9267  1.0980  1.0474  0.2779  0.4611  0.4390  +15.5%   -8.2%
stack-3   tt      0.9856  1.0943  1.0338  0.4565  0.4614  0.4153  +15.7%   +8.5%
stack-3   ss      0.9740  1.0828  1.0218  0.4388  0.4415  0.3948  +16.6%   +12.5%
stack-3   ff      1.0019  1.1092  1.0483  0.4838  0.4887  0.4412  +14.6%   +3.1%
========  ======  ======  ======  ======  ======  ======  ======  =======  =======

The split does not make Gh/Gv independent of the light, because the narrow
part is not NV's device. A single long device (8.4 or 10 um) loses coupling at
1 pA much as the committed NH does (0.28 to 0.38 against 0.45 to 0.55 at
100 pA). Its length moves the model's step towards threshold, the opposite of
what helped in attempt 2. The stacks of 4.2 um devices keep 1 pA and 100 pA
within 2%, and lose 10% at 10 nA instead. Read through the closed form, the
0.42 um stacks carry about twice their drawn share against NV at 100 pA, and
that excess moves with the corner (the
stack-3 figures at 100 pA run from 0.4415 at ss to 0.4887 at ff), because
the corners shift the threshold of a narrow device by another amount than
NV's 2 um one. So the ratio is neither set by the drawing nor the same at
every corner, which is what the split was meant to give.

Verdict
-------

Stack-3 meets every lambda row on the schematic, with a least margin of 3.1%
(Gh = 0.1 Gv at 100 pA and ff, 0.4887 against 0.5044). That is under the
8.6% of attempt 2 after extraction, and the narrow stacks would need six
devices and two series nodes in the matched row, redrawn within the 20 um
cell. It does not clearly win, so it was not drawn or extracted, and the
committed design stays as attempt 2 left it.

Not covered
-----------

No layout, extraction or sign-off of any split. The switched VGH also swings
3 V on every NH gate at a change of ratio, about 26 times the committed swing
of 112.7 mV, and the charge it puts into each node was not simulated. A split
with a W/L ratio fitted to the measured excess at one corner was not tried,
since the corner spread alone is close to the margin.

Runs
----

.. code-block:: text

   cd studies/dim_end
   ../../.venv/bin/python split.py > split.md              # about 90 s
   ../../.venv/bin/python split.py --splits stack-3
