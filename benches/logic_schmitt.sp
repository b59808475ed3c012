logic schmitt thresholds bench

.param tmax=0.1n
.param tramp=500n

* supply and a slow ramp up and down
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 10n 0 {10n+tramp} {vdd} {30n+tramp} {vdd} {30n+2*tramp} 0 {50n+2*tramp} 0)

* the schmitt into one gate load
xdut a y vdd 0 schmitt
xload y l vdd 0 inv

.csparam tmax={tmax}
.csparam tstop={50n+2*tramp}
.csparam half={vdd/2}

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax

* find the input where y crosses half supply, up and down
meas tran rising_in find v(a) when v(y)=$&half fall=1
meas tran falling_in find v(a) when v(y)=$&half rise=1
let schmitt_high_v = rising_in
let schmitt_low_v = falling_in
let schmitt_hysteresis_v = rising_in - falling_in

echo "schmitt_high_v = $&schmitt_high_v"
echo "schmitt_low_v = $&schmitt_low_v"
echo "schmitt_hysteresis_v = $&schmitt_hysteresis_v"
.endc
.end
