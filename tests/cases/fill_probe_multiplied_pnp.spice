* case: the probe cell with its one PNP multiplied by two
.subckt probe NODE BASE AGND
XQ1 AGND BASE NODE sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2
.ends probe
