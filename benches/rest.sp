clkgen rest bench

.param fclk=20e6
.param tper={1/fclk}
.param tramp=0.1u
.param trun=0.8u
.param pulses=6
.param ten=1n
.param thigh=1.6u
.param span=0.2u
.param tstop={thigh+0.5u}
.param tmax=1n

* ramp the supplies with en and clk low
* ph2 and ph3 float from power-up at the level that the ramp couples onto them. That level is
* still falling slowly, so the first window is read at a fixed time after the ramp.
Vdd vdd 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
Vin in 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
Vref vref 0 pwl(0 0 10n 0 {10n+tramp} {vdd})

* run clk for six periods, en high from the second fall to the sixth
Vrun run 0 pulse(0 {vdd} {trun} 0.5n 0.5n {tper/2-0.5n} {tper} {pulses})
Ven en 0 pwl(0 0 {trun+1.5*tper+ten} 0 {trun+1.5*tper+ten+0.3n} {vdd}
+ {trun+(pulses-0.5)*tper+ten} {vdd} {trun+(pulses-0.5)*tper+ten+0.3n} 0)

* hold clk low, then high
Vclk clk run pwl(0 0 {thigh} 0 {thigh+0.5n} {vdd})

* generator and stage on one supply
xgen clk en ph1 ph2 ph3 ph4 vdd 0 clkgen
xdut in in ph1 ph2 ph3 ph4 vdd 0 doubler_stage

* The reference stage has its phases on vss and a supply of its own, so i(vref) - i(vdd) is the
* current that the generator and its phases add. Each output is tied to its input, as the bypass
* switch ties them in pump2.
xref in in 0 0 0 0 vref 0 doubler_stage

* Gear integration is used because trapezoidal steps left the floating ph2 and ph3 at levels that
* moved by up to 0.1 V with the maximum step.
.option method=gear

.save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) i(vdd) i(vref)

.csparam win_ramp={trun-span}
.csparam win_low={thigh-span}
.csparam win_high={tstop-span}
.csparam span={span}
.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set num_threads=1

* the larger of two values, since ngspice's max takes one vector
define larger(a, b) (a + b + abs(a - b))/2

tran $&tmax $&tstop 0 $&tmax

* average the phases and the added current over each window
let added = i(vref) - i(vdd)
let rest_v = 0
let rest_a = -1
foreach start $&win_ramp $&win_low $&win_high
  let stop = $start + span
  meas tran ph1_avg avg v(ph1) from=$start to=$&stop
  meas tran ph2_avg avg v(ph2) from=$start to=$&stop
  meas tran ph3_avg avg v(ph3) from=$start to=$&stop
  meas tran ph4_avg avg v(ph4) from=$start to=$&stop
  meas tran added_avg avg added from=$start to=$&stop
  let level = larger(larger(abs(ph1_avg), abs(ph2_avg)), larger(abs(ph3_avg), abs(ph4_avg)))
  let current_ua = 1e6*added_avg
  echo "window from $start s: ph1 to ph4 $&ph1_avg $&ph2_avg $&ph3_avg $&ph4_avg V, added $&current_ua uA"
  let rest_v = larger(rest_v, level)
  let rest_a = larger(rest_a, added_avg)
end

* keep the worst window
let rest_ua = 1e6*rest_a
echo "rest_v = $&rest_v"
echo "rest_ua = $&rest_ua"
.endc
.end
