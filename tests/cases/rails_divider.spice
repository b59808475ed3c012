* Test case: out on a divider from vh, and one kit NMOS across the rails
.subckt divider set reset vh vl out vdd vss
R1 vh out 1k
R2 out vss 65k
XM1 vh vdd vl vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends divider
