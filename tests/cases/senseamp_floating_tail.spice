* an early sense amplifier, for testing the offset testbench only
*
* The clocked switch sits between the tail mirror and TAIL, and nothing holds
* TAIL in reset, so TAIL floats while the holds sample and couples the second
* sample into the first through the pair's gates. The offset testbench must see
* this, because it appears only when one decision follows another.
.subckt senseamp COL S1 S2 RESET IREF OUTP OUTN AVDD AGND
XNS1 COL S1 HOLD1 AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XNS2 COL S2 HOLD2 AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XC1 HOLD1 AGND sky130_fd_pr__cap_mim_m3_2 w=7 l=7
XC2 HOLD2 AGND sky130_fd_pr__cap_mim_m3_2 w=7 l=7
XPREF IREF IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XPT TAILM IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10
XPS TAIL RESET TAILM AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
XP1 XP HOLD1 TAIL AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2
XP2 XN HOLD2 TAIL AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2
XP3 OUTP OUTN XP AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XP4 OUTN OUTP XN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XN3 OUTP OUTN AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XN4 OUTN OUTP AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XR1 OUTP RESET AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR2 OUTN RESET AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR3 XP RESET AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR4 XN RESET AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends senseamp
