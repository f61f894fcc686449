* linear stand-in for the pixel body, for testing the ladder testbench only
*
* The test wraps these lines in ".subckt pixel" with the package's port list.
* NV is a conductance gv from AVDD to NODE, and NH1 a conductance from NODE to
* WEST of gv exp((V(VGH) - V(VGV)) / vslope), so Gh/Gv = exp((VGH - VGV) / vslope)
* holds exactly. The deck that includes this file must set gv and vslope.

Rv AVDD NODE {1 / gv}
Bh NODE WEST I = {gv} * exp((V(VGH) - V(VGV)) / {vslope}) * (V(NODE) - V(WEST))

* column output and base held, so neither node floats
Rout OUT AGND 1g
Rbase BASE AGND 1g
