* Test case: a clkgen stand-in that only loads its ports
.subckt clkgen clk en ph1 ph2 ph3 ph4 vdd vss
R1 clk vss 1meg
R2 en vss 1meg
R3 ph1 vss 1meg
R4 ph2 vss 1meg
R5 ph3 vss 1meg
R6 ph4 vss 1meg
R7 vdd vss 1meg
.ends clkgen
