* A stand-in for pump2 that has no net o1, which the steady bench must not pass over.
.subckt pump2 vin vss clk d1 d2 vout
Rin vin vss 1k
Bout vout vss v = 9
.ends pump2
