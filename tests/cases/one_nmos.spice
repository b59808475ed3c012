* Test case: one kit NMOS between four ports
.subckt probe d g s b
XM1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
.ends probe
