start of a clkgen's phases after en, from PWL sources

* en rises at 60.1 ns, and the second clk rise after it (155.1 ns) starts ph1 at 155.6 ns with
* a long first pulse of 29 ns. The later pulses are 23.5 ns on ph1 and ph2 and 25.4 ns on ph3
* and ph4. The test sets runt, the height of a ph3 pulse one time step wide at 315 ns, blip,
* the height of a 1 ns ph4 excursion at 290 ns, and enable, the height of en.
Vdd vdd 0 3.3
Ven en 0 pwl(0 0 60n 0 60.2n {enable})
Vclk clk 0 pwl(0 0 0.9n 0 1.1n 3.3 25.9n 3.3 26.1n 0 50n 0) r=0 td=4.1n
Vph1 ph1 0 pwl(0 0 155.5n 0 155.7n 3.3 184.5n 3.3 184.7n 0
+ 205.5n 0 205.7n 3.3 229.0n 3.3 229.2n 0 255.5n 0 255.7n 3.3 279.0n 3.3 279.2n 0
+ 305.5n 0 305.7n 3.3 329.0n 3.3 329.2n 0 355.5n 0 355.7n 3.3 379.0n 3.3 379.2n 0)
Vph2 ph2 0 pwl(0 0 230.5n 0 230.7n 3.3 254.0n 3.3 254.2n 0 280.5n 0 280.7n 3.3 304.0n 3.3 304.2n 0
+ 330.5n 0 330.7n 3.3 354.0n 3.3 354.2n 0 380.5n 0 380.7n 3.3 404.0n 3.3 404.2n 0)
Vph3 ph3 0 pwl(0 0 229.3n 0 229.5n 3.3 254.7n 3.3 254.9n 0 279.3n 0 279.5n 3.3 304.7n 3.3 304.9n 0
+ 314.9n 0 315.0n {runt} 315.1n 0
+ 329.3n 0 329.5n 3.3 354.7n 3.3 354.9n 0 379.3n 0 379.5n 3.3 404.7n 3.3 404.9n 0)
Vph4 ph4 0 pwl(0 0 254.5n 0 254.7n 3.3 279.9n 3.3 280.1n 0 289.5n 0 290.0n {blip} 290.5n 0
+ 304.5n 0 304.7n 3.3 329.9n 3.3 330.1n 0 354.5n 0 354.7n 3.3 379.9n 3.3 380.1n 0)
xdut clk en ph1 ph2 ph3 ph4 vdd 0 clkgen
.save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(vdd)

.control
tran 0.1n 420n
echo "done = 1"
write phases.raw
.endc
.end
