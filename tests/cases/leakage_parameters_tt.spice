* corner parameter of the cut-down card's area density
.param sw_leakage_jss = {2.0e-3+corner_factor*0.75e-3}
