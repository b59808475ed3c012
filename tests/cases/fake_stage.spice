* Test case: a stand-in doubler_stage of one 1 kohm resistor from in to out, for hand checks of the stage bench
.subckt doubler_stage in out ph1 ph2 ph3 ph4 vdd vss
R1 in out 1k
Rta ta vss 1meg
Rtb tb vss 1meg
Rga ga vss 1meg
Rgb gb vss 1meg
Rn1 n1 vss 1meg
Rn2 n2 vss 1meg
Rn3 n3 vss 1meg
Rn4 n4 vss 1meg
Rb1 b1 vss 1meg
Rb2 b2 vss 1meg
Rb3 b3 vss 1meg
Rb4 b4 vss 1meg
.ends doubler_stage
