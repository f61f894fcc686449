* case: the probe cell cut short before its .ends
.subckt probe NODE BASE AGND
XQ1 AGND BASE NODE sky130_fd_pr__pnp_05v5_W3p40L3p40
