spdt hand figures by a second simulation

* Every device takes its size from the parameters w_<name>, l_<name> and ng_<name>, and each
* coupling capacitor is one unit cap of w_cap by l_cap. The domino part runs the cell itself.
.param vlow=3.3
.param span=6.6
.param vstart=6.6
.param edge=0.2n
.param tkick=20n
.param twrite=0.5u
.param tstep=1.3u
.param tfall=5n
.param near=0.2

* rails
Vdd vdd 0 {vdd}
Vh vh 0 {vlow+span}
Vl vl 0 {vlow}

* string alone across vdd
Vst st 0 {vlow+vdd}
Xs1 st st t1 vl sg13_hv_nmos w={w_mn_s1} l={l_mn_s1} ng={ng_mn_s1}
Xs2 t1 t1 t2 vl sg13_hv_nmos w={w_mn_s2} l={l_mn_s2} ng={ng_mn_s2}
Xs3 t2 t2 t3 vl sg13_hv_nmos w={w_mn_s3} l={l_mn_s3} ng={ng_mn_s3}
Xs4 t3 t3 t4 vl sg13_hv_nmos w={w_mn_s4} l={l_mn_s4} ng={ng_mn_s4}
Xs5 t4 t4 vl vl sg13_hv_nmos w={w_mn_s5} l={l_mn_s5} ng={ng_mn_s5}

* inverter from h to x
Vth th 0 {vlow+span}
Xtp tx th vh vh sg13_hv_pmos w={w_mp_x} l={l_mp_x} ng={ng_mp_x}
Xtn tx th vl vl sg13_hv_nmos w={w_mn_x} l={l_mn_x} ng={ng_mn_x}

* The far plates step in 0.2 ns so that mn_h and mn_x, which hold h and x at V_L before the
* step, take back little of the kick before its peak.
Vkq kq 0 pwl(0 0 {tkick} 0 {tkick+edge} {vdd})

* kick on h, with x held at V_H
Xkcp kh kq cap_cmim w={w_cap} l={l_cap}
Xkph kh vh vh vh sg13_hv_pmos w={w_mp_h} l={l_mp_h} ng={ng_mp_h}
Xkpx vh kh vh vh sg13_hv_pmos w={w_mp_x} l={l_mp_x} ng={ng_mp_x}
Xknh kh vh vl vl sg13_hv_nmos w={w_mn_h} l={l_mn_h} ng={ng_mn_h}
Xknx vh kh vl vl sg13_hv_nmos w={w_mn_x} l={l_mn_x} ng={ng_mn_x}
Xks1 kh kh k1 vl sg13_hv_nmos w={w_mn_s1} l={l_mn_s1} ng={ng_mn_s1}
Xks2 k1 k1 k2 vl sg13_hv_nmos w={w_mn_s2} l={l_mn_s2} ng={ng_mn_s2}
Xks3 k2 k2 k3 vl sg13_hv_nmos w={w_mn_s3} l={l_mn_s3} ng={ng_mn_s3}
Xks4 k3 k3 k4 vl sg13_hv_nmos w={w_mn_s4} l={l_mn_s4} ng={ng_mn_s4}
Xks5 k4 k4 vl vl sg13_hv_nmos w={w_mn_s5} l={l_mn_s5} ng={ng_mn_s5}

* kick on x, with h and out held at V_H
Xkcq kx kq cap_cmim w={w_cap} l={l_cap}
Xkxph vh kx vh vh sg13_hv_pmos w={w_mp_h} l={l_mp_h} ng={ng_mp_h}
Xkxpx kx vh vh vh sg13_hv_pmos w={w_mp_x} l={l_mp_x} ng={ng_mp_x}
Xkxnh vh kx vl vl sg13_hv_nmos w={w_mn_h} l={l_mn_h} ng={ng_mn_h}
Xkxnx kx vh vl vl sg13_hv_nmos w={w_mn_x} l={l_mn_x} ng={ng_mn_x}
Xkxpo vh kx vh vh sg13_hv_pmos w={w_mp_o} l={l_mp_o} ng={ng_mp_o}
Xkxno vh kx vl vl sg13_hv_nmos w={w_mn_o} l={l_mn_o} ng={ng_mn_o}

* domino: the cell is reset, then set onto V_H, and its V_L falls by vdd under the held V_H
Vdl dl 0 pwl(0 {vstart} {tstep} {vstart} {tstep+tfall} {vlow})
Vreset reset 0 pwl(0 0 0.1u 0 {0.1u+0.5n} {vdd} 0.15u {vdd} {0.15u+0.5n} 0)
Vset set 0 pwl(0 0 {twrite} 0 {twrite+0.5n} {vdd} {twrite+50n} {vdd} {twrite+50.5n} 0)
xd set reset vh dl out vdd 0 spdt
Xload vh out vh vh sg13_hv_pmos w=60u l=0.5u ng=12

.csparam vmid={vlow+span/2}
.csparam vfrom={vlow+span/2+0.5}
.csparam vto={vlow+span}
.csparam vlow={vlow}
.csparam tkick={tkick}
.csparam tstep={tstep}
.csparam vnear={vlow+near}

.control
set num_threads=1

* string current in nA
op
let istring = -i(vst)*1e9
echo "string_na = $&istring"

* trip of h, where x crosses the middle of the span
dc vth $&vfrom $&vto 1m
meas dc trip_v when v(tx)=$&vmid
let depth = vto - trip_v
echo "trip_depth_v = $&depth"
set htrip = $&trip_v

* kicks, and the follow from the start of the fall of V_L
tran 0.05n 1.4u
let kend = tkick + 5n
meas tran hpeak max v(kh) from=$&tkick to=$&kend
meas tran xpeak max v(kx) from=$&tkick to=$&kend
let kick_h = hpeak - vlow
let kick_x = xpeak - vlow
echo "kick_h_v = $&kick_h"
echo "kick_x_v = $&kick_x"
meas tran ttrip when v(xd.h)=$htrip fall=1 from=$&tstep
meas tran tlast when v(out)=$&vnear fall=last
let h_ns = (ttrip - tstep)*1e9
let follow = (tlast - tstep)*1e9
echo "h_to_trip_ns = $&h_ns"
echo "follow_ns = $&follow"
.endc
.end
