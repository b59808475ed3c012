pump2 ripple bench

* Code 00 at 200 uA and 20 MHz from power-up, on pump2's 50 pF output capacitor. The window
* starts settle periods after the first clock edge and runs window periods (pump2 datasheet,
* Benches). A half period is high while clk is over VDD/2; the branch imbalance is the mean of
* the output over the high halves less its mean over the low halves.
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

.save v(vout) v(clk)

.csparam win0={5n+settle*tper}
.csparam win1={5n+(settle+window)*tper}
.csparam half={vdd/2}
.csparam tmax={tmax}

.control
set num_threads=1
tran $&tmax $&win1 $&win0 $&tmax
meas tran ripple_v pp v(vout) from=$&win0 to=$&win1
let high = v(clk) gt $&half
let low = 1 - high
let vout_high = v(vout)*high
let vout_low = v(vout)*low
meas tran high_share avg high from=$&win0 to=$&win1
meas tran low_share avg low from=$&win0 to=$&win1
meas tran sum_high avg vout_high from=$&win0 to=$&win1
meas tran sum_low avg vout_low from=$&win0 to=$&win1
let ripple_mv = 1e3*ripple_v
let imbalance_mv = 1e3*(sum_high/high_share - sum_low/low_share)
echo "ripple_mv = $&ripple_mv"
echo "branch_imbalance_mv = $&imbalance_mv"
echo "high_share = $&high_share"
echo "window $&win0 $&win1"
write ripple.raw
.endc
.end
