* A stand-in for pump2 made of sources, for the pump2 benches' own measures (tests/test_pump2.py).
* VIN feeds 1 kohm, so the power in is 3.3 V x 3.3 mA = 10.89 mW. The output is 9 V, moved by
* step/2 up while clk is high and step/2 down while it is low, so its branch imbalance and its
* peak-to-peak ripple are both step. O1 sits at 6 V.
.param step=10m
.subckt pump2 vin vss clk d1 d2 vout
Rin vin vss 1k
Bout vout vss v = 9 + step*(v(clk, vss)/3.3 - 0.5)
Bo1 o1 vss v = 6
.ends pump2
