* sky130_fd_pr__nfet_01v8 cut down to its junction parameters, two bins meeting at L 0.5 um
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}

.model nshort_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
+ diomod = 1 tempmod = 0 permod = 1
+ dwc = 0 xw = 0 wlc = 0
+ wwc = 0 wwlc = 0 ijthsrev = 0.1
+ xjbvs = 1 bvs = 11.7 jss = {sw_leakage_jss}
+ jsws = 6E-10 njs = 1.2928 xtis = 2
+ tnom = 30

.model nshort_model.2 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
+ diomod = 1 tempmod = 0 permod = 1
+ dwc = 0 xw = 0 wlc = 0
+ wwc = 0 wwlc = 0 ijthsrev = 0.1
+ xjbvs = 1 bvs = 11.7 jss = {sw_leakage_jss}
+ jsws = 6E-10 njs = 1.2928 xtis = 2
+ tnom = 30
.ends sky130_fd_pr__nfet_01v8
