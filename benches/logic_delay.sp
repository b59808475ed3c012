logic delay cell bench

.param tmax=20p
.param tedge=0.1n

* supply and the stimulus of the driver
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n {tedge} {tedge} 9n 20n)

* driver, delay cell and one gate load
xdrv in a vdd 0 inv
xdut a y vdd 0 delay
xload y l vdd 0 inv

.csparam tmax={tmax}
.csparam half={vdd/2}

.control
set num_threads=1
tran $&tmax 20n 0 $&tmax

* measure both output edges
meas tran delay_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran delay_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
let delay_rise_ns = 1e9*delay_rise
let delay_fall_ns = 1e9*delay_fall
let delay_ns = max(delay_rise_ns, delay_fall_ns)

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
