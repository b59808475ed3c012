select power-on bench

.param fclk=20e6
.param tper={1/fclk}
.param tmax=0.5n
.param d1=1
.param d2=1
.param tramp=1u
* the forcing sources let go 10 ns into a high half of clk near 46 % of the ramp, while the
* power-on reset holds
.param trelease={floor(0.46*tramp*fclk)*tper+10n}

* VDD rises in tramp, then dips to 1 V and back, 0.5 us each way, as a dropping supply would
Vdd vdd 0 pwl(0 0 {tramp} {vdd} {tramp+0.5u} {vdd} {tramp+1u} 1 {tramp+1.2u} 1 {tramp+1.7u} {vdd})
Vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n {tper/2-0.5n} {tper})
Vd1 d1 0 {d1*vdd}
Vd2 d2 0 {d2*vdd}

xsel d1 d2 clk en1 en2 b1 set_c1 reset_c1 set_b2 reset_b2 set_c2 reset_c2 vdd 0 select

* Every register is held on its keeper node through the ramp in the state opposite to the one
* that the power-on reset gives it (rail2, wait2 and the write registers low, the others high),
* and let go at trelease.
Vrelease release 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.1n} 0)
Ehigh high 0 vdd 0 1
Sf0 xsel.ready high release 0 force
Sf1 xsel.rail1 high release 0 force
Sf2 xsel.run1b 0 release 0 force
Sf3 xsel.wait1b 0 release 0 force
Sf4 xsel.write1 0 release 0 force
Sf5 xsel.rail2 0 release 0 force
Sf6 xsel.run2b 0 release 0 force
Sf7 xsel.wait2 0 release 0 force
Sf8 xsel.write2 0 release 0 force
.model force sw(vt={vdd/2} vh=0.1 ron=10 roff=1e12)

* each en into a clkgen's input and its wire, B_1 into the lower rail of two SPDTs and the
* switch gate that follows it, each set and reset into one SPDT input and its wire
Cen1 en1 0 150f
Cen2 en2 0 150f
Cb1 b1 0 1p
Csc1 set_c1 0 30f
Crc1 reset_c1 0 30f
Csb2 set_b2 0 30f
Crb2 reset_b2 0 30f
Csc2 set_c2 0 30f
Crc2 reset_c2 0 30f

.save v(vdd) v(clk) v(d1) v(d2) v(en1) v(en2) v(b1) v(set_c1) v(reset_c1) v(set_b2) v(reset_b2)
.save v(set_c2) v(reset_c2) v(xsel.por) v(xsel.vlow) v(release)
.save v(xsel.ready) v(xsel.rail1) v(xsel.run1b) v(xsel.wait1b) v(xsel.write1) v(xsel.rail2)
.save v(xsel.run2b) v(xsel.wait2) v(xsel.write2)

.csparam tmax={tmax}
.csparam tstop={tramp+2.4u}

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
write power_on.raw
.endc
.end
