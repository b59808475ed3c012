clkgen rest bench

* en low, clk held low and then high: the four phases must rest near 0 V, where no driver input
* of the stage conducts. The stage and the generator share one supply. A second stage with its
* phases on vss, on a supply of its own, gives the current that the stage draws by itself, so the
* figure is what the resting generator adds. Each stage's output is tied to its input, as the
* bypass switch ties them in pump2, so that no pump node floats at the operating point.
Vdd vdd 0 {vdd}
Vin in 0 {vdd}
Vclk clk 0 0
Ven en 0 0

xgen clk en ph1 ph2 ph3 ph4 vdd 0 clkgen
xdut in in ph1 ph2 ph3 ph4 vdd 0 doubler_stage

Vref vref 0 {vdd}
xref in in 0 0 0 0 vref 0 doubler_stage

.csparam vdd_v={vdd}

.control
set num_threads=1

* the larger of two values, since ngspice's max takes one vector
define larger(a, b) (a + b + abs(a - b))/2

* keep the first operating point's figures in variables, because the second op opens a new plot
op
let rest_low = larger(larger(abs(v(ph1)), abs(v(ph2))), larger(abs(v(ph3)), abs(v(ph4))))
let current_low = i(vref) - i(vdd)
set rest_low = $&rest_low
set current_low = $&current_low
alter vclk dc=$&vdd_v
op
let rest_high = larger(larger(abs(v(ph1)), abs(v(ph2))), larger(abs(v(ph3)), abs(v(ph4))))
let current_high = i(vref) - i(vdd)
let rest = larger($rest_low, rest_high)
let rest_ua = 1e6*larger($current_low, current_high)
echo "rest_v = $&rest"
echo "rest_ua = $&rest_ua"
.endc
.end
