spdt collapse bench

.param tpulse=50n
.param tmax=0.5n
.param wload=60u

* V_L steps up to V_H, spans nothing for 1 us, and V_H then ramps up 3.3 V in 1 us
Vdd vdd 0 {vdd}
Vl vl 0 pwl(0 3.3 0.9u 3.3 0.91u 6.6)
Vh vh 0 pwl(0 6.6 1.9u 6.6 2.9u 9.9)

* Each latch is written opposite to its command, spans nothing, regrows, and then gets the
* one pulse it is commanded: xa onto V_H, xb onto V_L. A skewed latch regrows on V_L, so xa is
* select's order for a stage being enabled (held reset through the collapse, then set).
.param p1=0.1u p2=3.0u
Vseta seta 0 pwl(0 0 {p2} 0 {p2+0.5n} {vdd} {p2+tpulse} {vdd} {p2+tpulse+0.5n} 0)
Vreseta reseta 0 pwl(0 0 {p1} 0 {p1+0.5n} {vdd} {p1+tpulse} {vdd} {p1+tpulse+0.5n} 0)
Vsetb setb 0 pwl(0 0 {p1} 0 {p1+0.5n} {vdd} {p1+tpulse} {vdd} {p1+tpulse+0.5n} 0)
Vresetb resetb 0 pwl(0 0 {p2} 0 {p2+0.5n} {vdd} {p2+tpulse} {vdd} {p2+tpulse+0.5n} 0)
xa seta reseta vh vl outa vdd 0 spdt
xb setb resetb vh vl outb vdd 0 spdt
Xloada vh outa vh vh sg13_hv_pmos w={wload} l=0.5u ng=12
Xloadb vh outb vh vh sg13_hv_pmos w={wload} l=0.5u ng=12

.save v(vh) v(vl) v(outa) v(outb) v(vdd) v(seta) v(reseta) v(setb) v(resetb)

.csparam tmax={tmax}

.control
set num_threads=1

shell python3 -m manystage.measure saves --cell spdt --dut xa --out nodes_a.ngs --variable nodes_a
shell python3 -m manystage.measure saves --cell spdt --dut xb --out nodes_b.ngs --variable nodes_b
source nodes_a.ngs
source nodes_b.ngs
save $nodes_a $nodes_b

tran $&tmax 3.5u 3.3u $&tmax

* each output against its commanded rail (the larger of two is (a + b + |a - b|) / 2)
let erra = abs(v(outa)-v(vh))
let errb = abs(v(outb)-v(vl))
meas tran err_a max erra from=3.3u to=3.5u
meas tran err_b max errb from=3.3u to=3.5u
let worst = (err_a + err_b + abs(err_a - err_b))/2
echo "err_max_v = $&worst"

echo "window 3.3e-6 3.5e-6"
write collapse.raw
.endc
.end
