* behavioural stand-in for the pixel body, for testing the log slope testbench only
*
* The test wraps these lines in ".subckt pixel" with the package's port list.
* NODE sits at AVDD - 1 V at 1 pA drawn from it and falls by s1, s2, s3 and s4
* mV over the four decades up to 10 nA. The cell also draws {dark} from AVDD
* on its own. The deck that includes this file must set s1 to s4 and dark.

Vmeter AVDD feed 0
Bdrop feed NODE V = pwl(log10(max(i(Vmeter) - {dark}, 1e-18)),
+ -12, 1,
+ -11, {1 + s1 / 1000},
+ -10, {1 + (s1 + s2) / 1000},
+ -9, {1 + (s1 + s2 + s3) / 1000},
+ -8, {1 + (s1 + s2 + s3 + s4) / 1000})
Idark NODE AGND {dark}

* column output and base held, so neither node floats
Vout OUT AGND 1
Rbase BASE AGND 1g
