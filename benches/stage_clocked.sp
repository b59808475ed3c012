doubler_stage clocked by clkgen

.param fclk=20e6
.param iload=200e-6
.param settle=2e-6
.param window=1e-6
.param tper={1/fclk}
.param ten=1n
.param cout=50p
.param tmax=0.2n

* supplies, clock and enable
Vin in 0 {vin}
Vdd vdd 0 {vdd}
Vgen vgen vdd 0
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
Ven en 0 pwl(0 0 {2.5*tper+ten} 0 {2.5*tper+ten+0.3n} {vdd})

xgen clk en ph1 ph2 ph3 ph4 vgen 0 clkgen
xdut in out ph1 ph2 ph3 ph4 vdd 0 doubler_stage

* no load in the first window, iload in the second
Cout out 0 {cout}
Iload out 0 pwl(0 0 {settle+window} 0 {settle+window+1n} {iload})

.save v(in) v(out) v(vdd) v(vgen) v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4)
.save i(vin) i(vdd) i(vgen) i(vclk) i(ven)

.csparam tstop={2*settle+2*window}
.csparam win0={settle}
.csparam win1={settle+window}
.csparam win2={2*settle+window}
.csparam win3={2*settle+2*window}
.csparam iload={iload}
.csparam vin_dc={vin}
.csparam vdd_dc={vdd}
.csparam tmax={tmax}

.control
set num_threads=1

* Save the terminal nodes of every MOS of the stage, named from the netlist of this run.
shell python3 -m manystage.measure saves --cell doubler_stage --dut xdut
source mos_nodes.ngs
save $mos_nodes

tran $&tmax $&tstop $&win0 $&tmax

* power of IN, VDD (the stage and the generator) and the generator's clock and enable
meas tran out_idle avg v(out) from=$&win0 to=$&win1
meas tran out_load avg v(out) from=$&win2 to=$&win3
let supply = -(v(in)*i(vin) + v(vdd)*i(vdd) + v(clk)*i(vclk) + v(en)*i(ven))
meas tran power_in avg supply from=$&win2 to=$&win3

let pout = out_load*iload
let drop = vin_dc + vdd_dc - out_load
let eff = 100*pout/power_in
let pin_uw = 1e6*power_in
let pout_uw = 1e6*pout
echo "vout0_v = $&out_idle"
echo "vout_v = $&out_load"
echo "drop_v = $&drop"
echo "pin_uw = $&pin_uw"
echo "pout_uw = $&pout_uw"
echo "eff_pct = $&eff"
echo "window $&win0 $&win1"
echo "window $&win2 $&win3"
write stage_clocked.raw
.endc
.end
