four phases of a clkgen, from PWL sources

* The test sets the gaps g13, g31, g24 and g42. Each source repeats one 50 ns period from its
* own delay, with 0.2 ns ramps centred on the vdd/2 crossings. clk rises at 5.1 ns, ph1 is high
* from 5.6 to 29.1 ns and ph2 from 30.6 to 54.1 ns. ph3 rises g13 after ph1 falls and falls g31
* before ph1 rises again, and ph4 sits around ph2 the same way with g24 and g42. ph4 falls in
* 0.5 ns, so the slowest 10 % to 90 % time is 0.4 ns.
.param td3={28.1n+g13} w3={26.5n-g13-g31}
.param td4={53.1n+g24} w4={26.5n-g24-g42}
Vdd vdd 0 3.3
Ven en 0 3.3
Vclk clk 0 pwl(0 0 0.9n 0 1.1n 3.3 25.9n 3.3 26.1n 0 50n 0) r=0 td=4.1n
Vph1 ph1 0 pwl(0 0 0.9n 0 1.1n 3.3 24.4n 3.3 24.6n 0 50n 0) r=0 td=4.6n
Vph2 ph2 0 pwl(0 0 0.9n 0 1.1n 3.3 24.4n 3.3 24.6n 0 50n 0) r=0 td=29.6n
Vph3 ph3 0 pwl(0 0 0.9n 0 1.1n 3.3 {0.9n+w3} 3.3 {1.1n+w3} 0 50n 0) r=0 td={td3}
Vph4 ph4 0 pwl(0 0 0.9n 0 1.1n 3.3 {0.75n+w4} 3.3 {1.25n+w4} 0 50n 0) r=0 td={td4}
xdut clk en ph1 ph2 ph3 ph4 vdd 0 clkgen
.save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(vdd)

.control
tran 0.1n 400n
echo "window 6e-08 2.2e-07"
echo "window 2.2e-07 3.9e-07"
echo "done = 1"
write phases.raw
.endc
.end
