* pixel, extracted by Magic, with NV's gate moved to VGH so that no nfet has its gate on VGV
.subckt pixel NODE WEST NORTH SEL OUT VGV VGH VKEEP AVDD AGND BASE
X0 AGND BASE__label16xt0 NODE__label0xt7 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 NORTH__label1xt0 VGH__label4xt0 NODE__label0xt8 AGND__label7xt4 sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.675 ps=2.675 w=2 l=4
X3 AVDD__label6xt0 NODE__label0xt12 outbuf__a_321_390t0 AGND__label7xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X12 AVDD__label6xt1 VGH__label4xt1 NODE__label0xt10 AGND__label7xt4 sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=4
Rw5 AVDD__label6xn0 AVDD__label6xt1 109.739
Rw11 VGV VGV__label3xt0 194.994
.ends
