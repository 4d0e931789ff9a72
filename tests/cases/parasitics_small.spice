* Stand-in for an extracted fgquad, typed by hand: pieces, a unit suffix and a continuation line.
.subckt fgquad d1 d2 vsp x inp inn vbc rst vss
X0 d1 fg1 vsp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35
Rw0 fg1 fg1__a_1t0 1.0
C0 fg1__a_1t0 vss 1e-15
C1 fg1 vss__label8xt3 0.5f
C2 fg1__a_1t0 fg2__b_2t1 2e-15
C3 fg1__a_1t0 fg1 3e-15
C4 inp__label0xt0 fg1__a_1t0
+ 1.25e-15
C5 fg2 inn 0.75e-15
C6 inp vss 4e-15
C7 vbc__label6xt2 vss 2e-15
C8 vbc__label6xt3 vss 2.5e-15
C9 fg1 vbc__label6xt2 0.25e-15
C10 d1 fg1__a_1t0 0.5e-15
C11 fg2__b_2t1 vss 1e-15
C12 fg2 vbc 0.5e-15
C13 fg2 d2 0.25e-15
.ends fgquad
