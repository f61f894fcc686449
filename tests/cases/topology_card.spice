* two bins of a made-up thick-oxide card, and one with a parameter the study cannot read
.model made_model.1 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = 1.16E-8 ndep = 1.7E17 phin = 0
+ k1 = 0.88325 k2 = -4E-2 lk2 = 2E-8 wk2 = 0 pk2 = 0 k3b = 0
+ voff = -0.2 voffl = -4E-7 minv = 0 nfactor = 1.0 lnfactor = 0
+ wnfactor = 0 pnfactor = 0 eta0 = 0.032 etab = -0.02
+ dsub = 0.5 cit = -8E-4 cdsc = 0 cdscb = 0 cdscd = 0 tnom = 30

.model made_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = {1.16E-8*sw_tox} ndep = 1.7E17 phin = 0
+ k1 = 0.88325 k2 = -4E-2 k3b = 0
+ voff = -0.2 voffl = -4E-7 minv = 0 nfactor = 1.0
+ eta0 = 0.032 etab = -0.02
+ dsub = 0.5 cit = -8E-4 cdsc = 0 cdscb = 0 cdscd = 0 tnom = 30

.model made_model.3 nmos
+ level = 54 lmin = 8E-6 lmax = 2E-5 wmin = 1E-6
+ wmax = 3E-6 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = 1.16E-8 ndep = 1.7E17
+ k1 = 0.88325 k2 = -4E-2 k3b = 0
+ voff = -0.2 minv = 0 nfactor = 1.0
+ eta0 = 0.032 etab = -0.02
+ dsub = 0.5 cit = -8E-4 cdsc = 0 cdscb = 0 cdscd = 0 tnom = 30
