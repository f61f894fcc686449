* case: the drawn probe cell of test_fill with its one emitter, split over a continuation line
.subckt probe NODE BASE AGND
XQ1 AGND BASE NODE
+ sky130_fd_pr__pnp_05v5_W3p40L3p40
XN1 NODE BASE AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends probe

.subckt other NODE BASE AGND
XQ1 AGND BASE NODE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 AGND BASE NODE sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends other
