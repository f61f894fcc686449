* two bins in the layout of the kit's thick-oxide nfet, for the log slope geometry study's reader
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} nf = {nf}

.model nhv_model.1 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ epsrox = 3.9 toxe = 1.16E-8 ndep = 1.7E17 phin = 0
+ wint = {2.5E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ vth0 = 0.8 k1 = 0.88325 k2 = -0.04 k3b = 0.43 w0 = 0 lpeb = -2.182E-7
+ voff = -0.20613 voffl = -4.257949E-7 minv = 0 nfactor = 1.0
+ lnfactor = 1E-7 wnfactor = 2E-7 pnfactor = 1E-13
+ cit = -8E-4 cdsc = 0 cdscb = 0 cdscd = 0 tnom = 30

.model nhv_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ epsrox = 3.9 toxe = 1.16E-8 ndep = 1.7E17 phin = 0
+ wint = {2.5E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ vth0 = 0.79 k1 = 0.88325 k2 = -0.041 k3b = 0.43 w0 = 0 lpeb = -2.182E-7
+ voff = -0.20613 voffl = -4.257949E-7 minv = 0 nfactor = 0.99
+ cit = -8E-4 cdsc = 0 cdscb = 0 cdscd = 0 tnom = 30
.ends sky130_fd_pr__nfet_g5v0d10v5
