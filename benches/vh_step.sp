spdt V_H step bench

.param tpulse=50n
.param tmax=0.5n
.param vl=3.3
.param vstart=6.6
.param vend=7.9
* V_H rises as fast as O1 does when VOUT's charge flows into it
.param trise=5n
.param tstep=1.3u
.param twindow=1u
.param wload=60u

* supplies and rails
Vdd vdd 0 {vdd}
Vl vl 0 {vl}
Vh vh 0 pwl(0 {vstart} {tstep} {vstart} {tstep+trise} {vend})

* reset first, so that the set is a change of the 3.3 V latch
Vset set 0 pwl(0 0 0.5u 0 {0.5u+0.5n} {vdd} {0.5u+tpulse} {vdd} {0.5u+tpulse+0.5n} 0)
Vreset reset 0 pwl(0 0 0.1u 0 {0.1u+0.5n} {vdd} {0.1u+tpulse} {vdd} {0.1u+tpulse+0.5n} 0)

xdut set reset vh vl out vdd 0 spdt
Xload vh out vh vh sg13_hv_pmos w={wload} l=0.5u ng=12

.save v(set) v(reset) v(vh) v(vl) v(out) v(vdd)

.csparam tmax={tmax}
.csparam tstep={tstep}
.csparam tend={tstep+twindow}
.csparam tstart={tstep-0.2u}

.control
set num_threads=1

shell python3 -m manystage.measure saves --cell spdt --dut xdut
source mos_nodes.ngs
save $mos_nodes

tran $&tmax $&tend $&tstart $&tmax

* from the start of the rise to the end of the window
echo "window $&tstep $&tend"
write vh_step.raw
.endc
.end
