clkgen phases bench

.param fclk=20e6
.param tper={1/fclk}
.param ten=1n
.param window=0.3e-6
.param tmax=0.05n

* supplies, clock and enable; en rises ten after the third fall of clk
Vdd vdd 0 {vdd}
Vgen vgen vdd 0
Vin in 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
Ven en 0 pwl(0 0 {2.5*tper+ten} 0 {2.5*tper+ten+0.3n} {vdd})

* the generator, on the stage's supply through Vgen, into one doubler_stage with no load
xgen clk en ph1 ph2 ph3 ph4 vgen 0 clkgen
xdut in out ph1 ph2 ph3 ph4 vdd 0 doubler_stage
Cout out 0 50p

.save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(vgen) i(vgen) i(ven) i(vclk)

.csparam tstart={6*tper}
.csparam tstop={6*tper+window}
.csparam tmax={tmax}

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax

* power of the generator, its enable included
let supply = -(v(vgen)*i(vgen) + v(en)*i(ven) + v(clk)*i(vclk))
meas tran power avg supply from=$&tstart to=$&tstop
let pgen_uw = 1e6*power
echo "pgen_uw = $&pgen_uw"

echo "window $&tstart $&tstop"
write phases.raw
.endc
.end
