spdt domino bench

.param tpulse=50n
.param tmax=0.5n
.param vhold=9.9
.param vstart=6.6
.param vend=3.3
* V_L falls as fast as O1 does when stage 1's bypass switch turns on
.param tfall=5n
.param tstep=1.3u
.param tol=0.2
.param wload=60u

* supplies; each cell has its own V_L source, whose current at the end is its string's
Vdd vdd 0 {vdd}
Vh vh 0 {vhold}
Vla vla 0 pwl(0 {vstart} {tstep} {vstart} {tstep+tfall} {vend})
Vlb vlb 0 pwl(0 {vstart} {tstep} {vstart} {tstep+tfall} {vend})

* xa is set onto V_H and xb reset onto V_L before the step, each from the other state
Vfirst first 0 pwl(0 0 0.1u 0 {0.1u+0.5n} {vdd} {0.1u+tpulse} {vdd} {0.1u+tpulse+0.5n} 0)
Vsecond second 0 pwl(0 0 0.5u 0 {0.5u+0.5n} {vdd} {0.5u+tpulse} {vdd} {0.5u+tpulse+0.5n} 0)
xa second first vh vla outa vdd 0 spdt
xb first second vh vlb outb vdd 0 spdt
Xloada vh outa vh vh sg13_hv_pmos w={wload} l=0.5u ng=12
Xloadb vh outb vh vh sg13_hv_pmos w={wload} l=0.5u ng=12

.save v(vh) v(vla) v(vlb) v(outa) v(outb) v(first) v(second) v(vdd) i(vla) i(vlb)

.csparam tmax={tmax}
.csparam tstep={tstep}
.csparam tol={tol}
.csparam vhold={vhold}

.control
set num_threads=1

shell python3 -m manystage.measure saves --cell spdt --dut xa --out nodes_a.ngs --variable nodes_a
shell python3 -m manystage.measure saves --cell spdt --dut xb --out nodes_b.ngs --variable nodes_b
source nodes_a.ngs
source nodes_b.ngs
save $nodes_a $nodes_b

tran $&tmax 2.3u 1.1u $&tmax

* each output on its commanded rail before the step (max of two is (a + b + |a - b|) / 2)
let erra = abs(v(outa)-v(vh))
let errb = abs(v(outb)-v(vla))
meas tran start_a max erra from=1.1u to=1.3u
meas tran start_b max errb from=1.1u to=1.3u
let start = (start_a + start_b + abs(start_a - start_b))/2
echo "start_err_v = $&start"

* follow: the last time after the step at which an output is further than tol from V_L
let fara = (abs(v(outa)-v(vla)) gt tol) * (time gt tstep) * time
let farb = (abs(v(outb)-v(vlb)) gt tol) * (time gt tstep) * time
meas tran last_a max fara from=1.1u to=2.3u
meas tran last_b max farb from=1.1u to=2.3u
let last = (last_a + last_b + abs(last_a - last_b))/2
let late = last - tstep
let follow = 1e9*(late + abs(late))/2
echo "follow_ns = $&follow"

* string current at 3.3 V before the step and at the end, from each V_L source; the string's
* nodes take most of a microsecond to settle after a write, so the first window starts late
meas tran ia0 avg i(vla) from=1.1u to=1.3u
meas tran ib0 avg i(vlb) from=1.1u to=1.3u
meas tran ia1 avg i(vla) from=2.1u to=2.3u
meas tran ib1 avg i(vlb) from=2.1u to=2.3u
let before = 1e9*(abs(ia0) + abs(ib0) + abs(abs(ia0) - abs(ib0)))/2
let after = 1e9*(abs(ia1) + abs(ib1) + abs(abs(ia1) - abs(ib1)))/2
echo "string_start_na = $&before"
echo "string_end_na = $&after"

echo "window 1.1e-6 1.3e-6"
echo "window 2.1e-6 2.3e-6"
write domino.raw
.endc
.end
