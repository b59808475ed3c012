clkgen gate bench

.param fclk=20e6
.param tper={1/fclk}
.param skew=0
.param t0=1n
.param cwire=100f
.param tmax=0.05n

* One supply for the generator, the stage and the enable path; Vgen only measures the generator.
* en comes as select drives it: a flip-flop on the falling edge of clk, whose clock branch
* arrives skew later than the generator's (both clocks start t0 late, so that neither is mid-edge
* at the operating point), and two inverters with a wire load. d changes in the
* middle of a high half of clk, so en rises after the third fall of clk and falls after the
* eighth.
Vdd vdd 0 {vdd}
Vgen vgen vdd 0
Vin in 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {t0} 0.5n 0.5n {tper/2-0.5n} {tper})
Vclkf clkf 0 pulse(0 {vdd} {t0+skew} 0.5n 0.5n {tper/2-0.5n} {tper})
Vd d 0 pwl(0 0 {t0+2.25*tper} 0 {t0+2.25*tper+0.5n} {vdd} {t0+7.25*tper} {vdd} {t0+7.25*tper+0.5n} 0)
Vr r 0 pwl(0 {vdd} {0.5*tper} {vdd} {0.5*tper+0.5n} 0)

xclkb clkf clkb vdd 0 inv
xflop d clkb r q vdd 0 dffr
xbuf1 q qb vdd 0 inv
xbuf2 qb en vdd 0 inv
Cwire en 0 {cwire}

xgen clk en ph1 ph2 ph3 ph4 vgen 0 clkgen
xdut in out ph1 ph2 ph3 ph4 vdd 0 doubler_stage
Cout out 0 50p

.save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(vgen)

.csparam tstop={t0+10*tper}
.csparam tmax={tmax}
.csparam half={vdd/2}
.csparam tfall_on={t0+2.5*tper}
.csparam tfall_off={t0+7.5*tper}
.csparam tfall_mid={t0+5.5*tper}

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax

* time from the fall of clk to each edge of en, and to the rise of ph2 in a running period
meas tran t_on when v(en)=$&half rise=1
meas tran t_off when v(en)=$&half fall=1
meas tran t_ph2 when v(ph2)=$&half rise=1 td=$&tfall_mid
let delay_on = 1e9*(t_on - tfall_on)
let delay_off = 1e9*(t_off - tfall_off)
let window = 1e9*(t_ph2 - tfall_mid)
let late = window - (delay_on + delay_off + abs(delay_on - delay_off))/2
let early = (delay_on + delay_off - abs(delay_on - delay_off))/2
echo "en_delay_on_ns = $&delay_on"
echo "en_delay_off_ns = $&delay_off"
echo "en_late_margin_ns = $&late"
echo "en_early_ns = $&early"

echo "window 0 $&tstop"
write gate.raw
.endc
.end
