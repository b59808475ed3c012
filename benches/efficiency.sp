pump2 efficiency bench

* Code 00 at 200 uA and 20 MHz from power-up. The efficiency is the load power over the power
* of every source of the bench: VIN, the clock and both D inputs. The window starts settle
* periods after the first clock edge and runs window periods (pump2 datasheet, Benches).
.param fclk=20e6
.param tper={1/fclk}
.param iload=200e-6
.param d1=0
.param d2=0
.param tramp=0.5u
.param settle=100
.param window=10
.param tmax=0.5n

.include pump2_power_up.inc

.save v(vin) v(clk) v(d1) v(d2) v(vout) i(vin) i(vclk) i(vd1) i(vd2)

.csparam win0={5n+settle*tper}
.csparam win1={5n+(settle+window)*tper}
.csparam iload={iload}
.csparam tmax={tmax}

.control
set num_threads=1
tran $&tmax $&win1 $&win0 $&tmax
meas tran vout_mean avg v(vout) from=$&win0 to=$&win1
let supply = -(v(vin)*i(vin) + v(clk)*i(vclk) + v(d1)*i(vd1) + v(d2)*i(vd2))
let clock = -v(clk)*i(vclk)
meas tran power_in avg supply from=$&win0 to=$&win1
meas tran power_clock avg clock from=$&win0 to=$&win1
let pout = vout_mean*iload
let eff = 100*pout/power_in
let pin_mw = 1e3*power_in
let pout_mw = 1e3*pout
let pclk_uw = 1e6*power_clock
echo "eff_pct = $&eff"
echo "pin_mw = $&pin_mw"
echo "pout_mw = $&pout_mw"
echo "pclk_uw = $&pclk_uw"
echo "window $&win0 $&win1"
write efficiency.raw
.endc
.end
