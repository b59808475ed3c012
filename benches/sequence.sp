select sequence bench

.param fclk=20e6
.param tper={1/fclk}
.param tramp=0.5u
.param tmax=0.5n
* the bypass PMOS of pump2 that each C_n drives, about 100 ohm on
.param wload=60u
* about the gate load of one driver inverter of doubler_stage, with its wire
.param cphase=20f
.param cwire=100f

* VDD rises from 0, so the power-on reset runs first, and clk runs from the start
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n {tper/2-0.5n} {tper})

* Codes 11 01 00 10 00 11 10 01 11 00 01 10 11, 12 periods each from 0.615 us: each of the
* 12 changes once. D moves 10 ns after a rise of clk, in no fixed relation to the falls that
* select samples on.
Vd1 d1 0 pwl(0n {vdd} 615n {vdd} 615.5n 0 1815n 0 1815.5n {vdd} 2415n {vdd} 2415.5n 0 3015n 0
+ 3015.5n {vdd} 4215n {vdd} 4215.5n 0 4815n 0 4815.5n {vdd} 5415n {vdd} 5415.5n 0 6615n 0 6615.5n {vdd})
Vd2 d2 0 pwl(0n {vdd} 1215n {vdd} 1215.5n 0 3015n 0 3015.5n {vdd} 3615n {vdd} 3615.5n 0 4215n 0
+ 4215.5n {vdd} 5415n {vdd} 5415.5n 0 6015n 0 6015.5n {vdd} 6615n {vdd} 6615.5n 0 7215n 0 7215.5n {vdd})

xsel d1 d2 clk en1 en2 b1 set_c1 reset_c1 set_b2 reset_b2 set_c2 reset_c2 vdd 0 select

* each en drives a clkgen whose phases see the stage's driver inputs
xgen1 clk en1 ph11 ph12 ph13 ph14 vdd 0 clkgen
xgen2 clk en2 ph21 ph22 ph23 ph24 vdd 0 clkgen
Cwire1 en1 0 {cwire}
Cwire2 en2 0 {cwire}
C11 ph11 0 {cphase}
C12 ph12 0 {cphase}
C13 ph13 0 {cphase}
C14 ph14 0 {cphase}
C21 ph21 0 {cphase}
C22 ph22 0 {cphase}
C23 ph23 0 {cphase}
C24 ph24 0 {cphase}

* The three SPDTs on rails that hold their span at VDD: C_1 and B_2 on (B_1, O1), C_2 on
* (B_2, VOUT). B_1 carries the lower rail of two SPDTs, as in pump2.
Eo1 o1 b1 vdd 0 1
Evout vout b2 vdd 0 1
xc1 set_c1 reset_c1 o1 b1 c1 vdd 0 spdt
xb2 set_b2 reset_b2 o1 b1 b2 vdd 0 spdt
xc2 set_c2 reset_c2 vout b2 c2 vdd 0 spdt
Xload1 o1 c1 o1 o1 sg13_hv_pmos w={wload} l=0.5u ng=12
Xload2 vout c2 vout vout sg13_hv_pmos w={wload} l=0.5u ng=12

.save v(vdd) v(clk) v(d1) v(d2) v(en1) v(en2) v(b1) v(set_c1) v(reset_c1) v(set_b2) v(reset_b2)
.save v(set_c2) v(reset_c2) v(o1) v(vout) v(c1) v(b2) v(c2) v(xsel.por)
.save v(ph11) v(ph12) v(ph13) v(ph14) v(ph21) v(ph22) v(ph23) v(ph24)

.csparam tmax={tmax}
.csparam tstop=7.815u

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
write sequence.raw
.endc
.end
