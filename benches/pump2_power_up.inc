* pump2 power-up fixture, included by every pump2 bench
*
* VIN rises from 0 V in tramp with D1 and D2 held at the bench's code (d1, d2), and the clock
* runs from the start, so select's power-on reset runs first and select then enables the stages
* in order until the code is reached. No .ic is placed on any net. The load switches on as VIN
* reaches its level, when both bypass switches conduct, and the output capacitor is pump2's own.

Vin vin 0 pwl(0 0 {tramp} {vdd})
Vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n {tper/2-0.5n} {tper})
Vd1 d1 0 {d1*vdd}
Vd2 d2 0 {d2*vdd}
Iload vout 0 pwl(0 0 {tramp} 0 {tramp+10n} {iload})

xdut vin 0 clk d1 d2 vout pump2
