spdt rails bench

.param vl=3.3
.param span=3.3
.param tpulse=50n
.param tmax=0.5n
* the bypass PMOS of pump2 that out drives, about 100 ohm on
.param wload=60u

* supplies and rails
Vdd vdd 0 {vdd}
Vl vl 0 {vl}
Vh vh 0 {vl+span}

* pulses 0.4 us apart: reset to start, then set, set again, reset and reset again
Vset set 0 pwl(0 0 0.5u 0 {0.5u+0.5n} {vdd} {0.5u+tpulse} {vdd} {0.5u+tpulse+0.5n} 0
+ 0.9u 0 {0.9u+0.5n} {vdd} {0.9u+tpulse} {vdd} {0.9u+tpulse+0.5n} 0)
Vreset reset 0 pwl(0 0 0.1u 0 {0.1u+0.5n} {vdd} {0.1u+tpulse} {vdd} {0.1u+tpulse+0.5n} 0
+ 1.3u 0 {1.3u+0.5n} {vdd} {1.3u+tpulse} {vdd} {1.3u+tpulse+0.5n} 0
+ 1.7u 0 {1.7u+0.5n} {vdd} {1.7u+tpulse} {vdd} {1.7u+tpulse+0.5n} 0)

xdut set reset vh vl out vdd 0 spdt
Xload vh out vh vh sg13_hv_pmos w={wload} l=0.5u ng=12

* ports
.save v(set) v(reset) v(vh) v(vl) v(out) v(vdd)

.csparam tmax={tmax}

.control
set num_threads=1

* save the terminal nodes of every MOS, named from the netlist of this run
shell python3 -m manystage.measure saves --cell spdt --dut xdut
source mos_nodes.ngs
save $mos_nodes

tran $&tmax 2.1u 0.7u $&tmax

* the last 0.2 us before each next pulse
echo "window 0.7e-6 0.9e-6 high"
echo "window 1.1e-6 1.3e-6 high"
echo "window 1.5e-6 1.7e-6 low"
echo "window 1.9e-6 2.1e-6 low"
write rails.raw
.endc
.end
