sg13_hv_nmos and sg13_hv_pmos on-resistance, switched charge and threshold

* Every device is 10 um wide in 4 fingers (2.5 um each, as the drivers of doubler_stage
* are drawn), with the kit's default junction areas for that finger count. The PMOS are
* mirrored below ground, so every source sits at 0 V, and so does every body but those of
* the body-effect pair. The body-effect coefficient takes 2 phi_F as phis, with which the
* NMOS fit holds within 2 % from 0.5 to 5 V of source-body bias at mos_tt.
.param vds=0.05
.param wdev=10u
.param ndev=4
.param ramp=10n
.param hold=10n
.param icc=100n
.param phis=0.8
.param vsb={vdd}

* NMOS lengths (rated first) and PMOS lengths
.param ln1=0.6u ln2=1u ln3=2u ln4=5u ln5=10u
.param lp1=0.5u lp2=1u lp3=2u lp4=5u lp5=10u

* on-resistance at |Vgs| = vdd and |Vds| = vds, body on source
Vgn gn 0 {vdd}
Vdn1 dn1 0 {vds}
Vdn2 dn2 0 {vds}
Vdn3 dn3 0 {vds}
Vdn4 dn4 0 {vds}
Vdn5 dn5 0 {vds}
Xrn1 dn1 gn 0 0 sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Xrn2 dn2 gn 0 0 sg13_hv_nmos w={wdev} l={ln2} ng={ndev}
Xrn3 dn3 gn 0 0 sg13_hv_nmos w={wdev} l={ln3} ng={ndev}
Xrn4 dn4 gn 0 0 sg13_hv_nmos w={wdev} l={ln4} ng={ndev}
Xrn5 dn5 gn 0 0 sg13_hv_nmos w={wdev} l={ln5} ng={ndev}

Vgp gp 0 {-vdd}
Vdp1 dp1 0 {-vds}
Vdp2 dp2 0 {-vds}
Vdp3 dp3 0 {-vds}
Vdp4 dp4 0 {-vds}
Vdp5 dp5 0 {-vds}
Xrp1 dp1 gp 0 0 sg13_hv_pmos w={wdev} l={lp1} ng={ndev}
Xrp2 dp2 gp 0 0 sg13_hv_pmos w={wdev} l={lp2} ng={ndev}
Xrp3 dp3 gp 0 0 sg13_hv_pmos w={wdev} l={lp3} ng={ndev}
Xrp4 dp4 gp 0 0 sg13_hv_pmos w={wdev} l={lp4} ng={ndev}
Xrp5 dp5 gp 0 0 sg13_hv_pmos w={wdev} l={lp5} ng={ndev}

* saturation current at |Vgs| = |Vds| = vdd, body on source
Vsn1 sn1 0 {vdd}
Xin1 sn1 gn 0 0 sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Vsn2 sn2 0 {vdd}
Xin2 sn2 gn 0 0 sg13_hv_nmos w={wdev} l={ln2} ng={ndev}
Vsn3 sn3 0 {vdd}
Xin3 sn3 gn 0 0 sg13_hv_nmos w={wdev} l={ln3} ng={ndev}
Vsn4 sn4 0 {vdd}
Xin4 sn4 gn 0 0 sg13_hv_nmos w={wdev} l={ln4} ng={ndev}
Vsn5 sn5 0 {vdd}
Xin5 sn5 gn 0 0 sg13_hv_nmos w={wdev} l={ln5} ng={ndev}
Vsp1 sp1d 0 {-vdd}
Xip1 sp1d gp 0 0 sg13_hv_pmos w={wdev} l={lp1} ng={ndev}
Vsp2 sp2d 0 {-vdd}
Xip2 sp2d gp 0 0 sg13_hv_pmos w={wdev} l={lp2} ng={ndev}
Vsp3 sp3d 0 {-vdd}
Xip3 sp3d gp 0 0 sg13_hv_pmos w={wdev} l={lp3} ng={ndev}
Vsp4 sp4d 0 {-vdd}
Xip4 sp4d gp 0 0 sg13_hv_pmos w={wdev} l={lp4} ng={ndev}
Vsp5 sp5d 0 {-vdd}
Xip5 sp5d gp 0 0 sg13_hv_pmos w={wdev} l={lp5} ng={ndev}

* constant-current threshold: each device diode-connected on icc per square
Itn1 0 tn1 {icc*wdev/ln1}
Itn2 0 tn2 {icc*wdev/ln2}
Itn3 0 tn3 {icc*wdev/ln3}
Itn4 0 tn4 {icc*wdev/ln4}
Itn5 0 tn5 {icc*wdev/ln5}
Xtn1 tn1 tn1 0 0 sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Xtn2 tn2 tn2 0 0 sg13_hv_nmos w={wdev} l={ln2} ng={ndev}
Xtn3 tn3 tn3 0 0 sg13_hv_nmos w={wdev} l={ln3} ng={ndev}
Xtn4 tn4 tn4 0 0 sg13_hv_nmos w={wdev} l={ln4} ng={ndev}
Xtn5 tn5 tn5 0 0 sg13_hv_nmos w={wdev} l={ln5} ng={ndev}

Itp1 tp1 0 {icc*wdev/lp1}
Itp2 tp2 0 {icc*wdev/lp2}
Itp3 tp3 0 {icc*wdev/lp3}
Itp4 tp4 0 {icc*wdev/lp4}
Itp5 tp5 0 {icc*wdev/lp5}
Xtp1 tp1 tp1 0 0 sg13_hv_pmos w={wdev} l={lp1} ng={ndev}
Xtp2 tp2 tp2 0 0 sg13_hv_pmos w={wdev} l={lp2} ng={ndev}
Xtp3 tp3 tp3 0 0 sg13_hv_pmos w={wdev} l={lp3} ng={ndev}
Xtp4 tp4 tp4 0 0 sg13_hv_pmos w={wdev} l={lp4} ng={ndev}
Xtp5 tp5 tp5 0 0 sg13_hv_pmos w={wdev} l={lp5} ng={ndev}

* subthreshold swing at the rated length, two decades under icc
Isn 0 sn {icc*wdev/ln1/100}
Isp sp 0 {icc*wdev/lp1/100}
Xsn sn sn 0 0 sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Xsp sp sp 0 0 sg13_hv_pmos w={wdev} l={lp1} ng={ndev}

* body effect at the rated length, body reverse-biased by vsb
Vbn bn 0 {-vsb}
Vbp bp 0 {vsb}
Ikn 0 kn {icc*wdev/ln1}
Ikp kp 0 {icc*wdev/lp1}
Xkn kn kn 0 bn sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Xkp kp kp 0 bp sg13_hv_pmos w={wdev} l={lp1} ng={ndev}

* gate charge of a 0 to vdd swing, drain, source and body at 0 V
Vqn1 qn1 0 pwl(0 0 {ramp} {vdd})
Vqn2 qn2 0 pwl(0 0 {ramp} {vdd})
Vqn3 qn3 0 pwl(0 0 {ramp} {vdd})
Vqn4 qn4 0 pwl(0 0 {ramp} {vdd})
Vqn5 qn5 0 pwl(0 0 {ramp} {vdd})
Xqn1 0 qn1 0 0 sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Xqn2 0 qn2 0 0 sg13_hv_nmos w={wdev} l={ln2} ng={ndev}
Xqn3 0 qn3 0 0 sg13_hv_nmos w={wdev} l={ln3} ng={ndev}
Xqn4 0 qn4 0 0 sg13_hv_nmos w={wdev} l={ln4} ng={ndev}
Xqn5 0 qn5 0 0 sg13_hv_nmos w={wdev} l={ln5} ng={ndev}

Vqp1 qp1 0 pwl(0 0 {ramp} {-vdd})
Vqp2 qp2 0 pwl(0 0 {ramp} {-vdd})
Vqp3 qp3 0 pwl(0 0 {ramp} {-vdd})
Vqp4 qp4 0 pwl(0 0 {ramp} {-vdd})
Vqp5 qp5 0 pwl(0 0 {ramp} {-vdd})
Xqp1 0 qp1 0 0 sg13_hv_pmos w={wdev} l={lp1} ng={ndev}
Xqp2 0 qp2 0 0 sg13_hv_pmos w={wdev} l={lp2} ng={ndev}
Xqp3 0 qp3 0 0 sg13_hv_pmos w={wdev} l={lp3} ng={ndev}
Xqp4 0 qp4 0 0 sg13_hv_pmos w={wdev} l={lp4} ng={ndev}
Xqp5 0 qp5 0 0 sg13_hv_pmos w={wdev} l={lp5} ng={ndev}

* drain charge of a 0 to vdd swing at the rated length, device off
Vjn jn 0 pwl(0 0 {ramp} {vdd})
Vjp jp 0 pwl(0 0 {ramp} {-vdd})
Xjn jn 0 0 0 sg13_hv_nmos w={wdev} l={ln1} ng={ndev}
Xjp jp 0 0 0 sg13_hv_pmos w={wdev} l={lp1} ng={ndev}

.csparam vds_v={vds}
.csparam swing_v={vdd}
.csparam w_um={wdev*1e6}
.csparam ng={ndev}
.csparam vt_na_per_square={icc*1e9}
.csparam surface_potential_v={phis}
.csparam vsb={vsb}
.csparam tstop={ramp+hold}
.csparam ln1_um={ln1*1e6}
.csparam ln2_um={ln2*1e6}
.csparam ln3_um={ln3*1e6}
.csparam ln4_um={ln4*1e6}
.csparam ln5_um={ln5*1e6}
.csparam lp1_um={lp1*1e6}
.csparam lp2_um={lp2*1e6}
.csparam lp3_um={lp3*1e6}
.csparam lp4_um={lp4*1e6}
.csparam lp5_um={lp5*1e6}

.control
set num_threads=1

* on-resistance times width, in ohm um
op
let ron_n1 = vds_v*w_um/(-i(vdn1))
let ron_n2 = vds_v*w_um/(-i(vdn2))
let ron_n3 = vds_v*w_um/(-i(vdn3))
let ron_n4 = vds_v*w_um/(-i(vdn4))
let ron_n5 = vds_v*w_um/(-i(vdn5))
let ron_p1 = vds_v*w_um/i(vdp1)
let ron_p2 = vds_v*w_um/i(vdp2)
let ron_p3 = vds_v*w_um/i(vdp3)
let ron_p4 = vds_v*w_um/i(vdp4)
let ron_p5 = vds_v*w_um/i(vdp5)
echo "nmos_l1_ron_ohm_um = $&ron_n1"
echo "nmos_l2_ron_ohm_um = $&ron_n2"
echo "nmos_l3_ron_ohm_um = $&ron_n3"
echo "nmos_l4_ron_ohm_um = $&ron_n4"
echo "nmos_l5_ron_ohm_um = $&ron_n5"
echo "pmos_l1_ron_ohm_um = $&ron_p1"
echo "pmos_l2_ron_ohm_um = $&ron_p2"
echo "pmos_l3_ron_ohm_um = $&ron_p3"
echo "pmos_l4_ron_ohm_um = $&ron_p4"
echo "pmos_l5_ron_ohm_um = $&ron_p5"

* saturation current in uA per um
let isat_n1 = -i(vsn1)*1e6/w_um
let isat_n2 = -i(vsn2)*1e6/w_um
let isat_n3 = -i(vsn3)*1e6/w_um
let isat_n4 = -i(vsn4)*1e6/w_um
let isat_n5 = -i(vsn5)*1e6/w_um
let isat_p1 = i(vsp1)*1e6/w_um
let isat_p2 = i(vsp2)*1e6/w_um
let isat_p3 = i(vsp3)*1e6/w_um
let isat_p4 = i(vsp4)*1e6/w_um
let isat_p5 = i(vsp5)*1e6/w_um
echo "nmos_l1_idsat_ua_um = $&isat_n1"
echo "nmos_l2_idsat_ua_um = $&isat_n2"
echo "nmos_l3_idsat_ua_um = $&isat_n3"
echo "nmos_l4_idsat_ua_um = $&isat_n4"
echo "nmos_l5_idsat_ua_um = $&isat_n5"
echo "pmos_l1_idsat_ua_um = $&isat_p1"
echo "pmos_l2_idsat_ua_um = $&isat_p2"
echo "pmos_l3_idsat_ua_um = $&isat_p3"
echo "pmos_l4_idsat_ua_um = $&isat_p4"
echo "pmos_l5_idsat_ua_um = $&isat_p5"

* threshold in V, swing in mV per decade, body-effect coefficient in V^0.5
let vt_n1 = v(tn1)
let vt_n2 = v(tn2)
let vt_n3 = v(tn3)
let vt_n4 = v(tn4)
let vt_n5 = v(tn5)
let vt_p1 = -v(tp1)
let vt_p2 = -v(tp2)
let vt_p3 = -v(tp3)
let vt_p4 = -v(tp4)
let vt_p5 = -v(tp5)
let swing_n = 500*(v(tn1)-v(sn))
let swing_p = 500*(v(sp)-v(tp1))
let root = sqrt(surface_potential_v+vsb)-sqrt(surface_potential_v)
let gamma_n = (v(kn)-v(tn1))/root
let gamma_p = (v(tp1)-v(kp))/root
echo "nmos_l1_vt_v = $&vt_n1"
echo "nmos_l2_vt_v = $&vt_n2"
echo "nmos_l3_vt_v = $&vt_n3"
echo "nmos_l4_vt_v = $&vt_n4"
echo "nmos_l5_vt_v = $&vt_n5"
echo "pmos_l1_vt_v = $&vt_p1"
echo "pmos_l2_vt_v = $&vt_p2"
echo "pmos_l3_vt_v = $&vt_p3"
echo "pmos_l4_vt_v = $&vt_p4"
echo "pmos_l5_vt_v = $&vt_p5"
echo "nmos_swing_mv_dec = $&swing_n"
echo "pmos_swing_mv_dec = $&swing_p"
echo "nmos_gamma_sqrt_v = $&gamma_n"
echo "pmos_gamma_sqrt_v = $&gamma_p"

* charge moved by each ramp, in fF per um of width
tran 5p $&tstop
meas tran qgn1 integ i(vqn1) from=0 to=$&tstop
meas tran qgn2 integ i(vqn2) from=0 to=$&tstop
meas tran qgn3 integ i(vqn3) from=0 to=$&tstop
meas tran qgn4 integ i(vqn4) from=0 to=$&tstop
meas tran qgn5 integ i(vqn5) from=0 to=$&tstop
meas tran qgp1 integ i(vqp1) from=0 to=$&tstop
meas tran qgp2 integ i(vqp2) from=0 to=$&tstop
meas tran qgp3 integ i(vqp3) from=0 to=$&tstop
meas tran qgp4 integ i(vqp4) from=0 to=$&tstop
meas tran qgp5 integ i(vqp5) from=0 to=$&tstop
meas tran qdn integ i(vjn) from=0 to=$&tstop
meas tran qdp integ i(vjp) from=0 to=$&tstop
let scale = 1e15/(swing_v*w_um)
let cg_n1 = -qgn1*scale
let cg_n2 = -qgn2*scale
let cg_n3 = -qgn3*scale
let cg_n4 = -qgn4*scale
let cg_n5 = -qgn5*scale
let cg_p1 = qgp1*scale
let cg_p2 = qgp2*scale
let cg_p3 = qgp3*scale
let cg_p4 = qgp4*scale
let cg_p5 = qgp5*scale
let cd_n = -qdn*scale
let cd_p = qdp*scale

* figures
echo "vds_v = $&vds_v"
echo "swing_v = $&swing_v"
echo "w_um = $&w_um"
echo "ng = $&ng"
echo "vt_na_per_square = $&vt_na_per_square"
echo "surface_potential_v = $&surface_potential_v"
echo "body_bias_v = $&vsb"
echo "nmos_l1_um = $&ln1_um"
echo "nmos_l2_um = $&ln2_um"
echo "nmos_l3_um = $&ln3_um"
echo "nmos_l4_um = $&ln4_um"
echo "nmos_l5_um = $&ln5_um"
echo "pmos_l1_um = $&lp1_um"
echo "pmos_l2_um = $&lp2_um"
echo "pmos_l3_um = $&lp3_um"
echo "pmos_l4_um = $&lp4_um"
echo "pmos_l5_um = $&lp5_um"
echo "nmos_l1_gate_ff_um = $&cg_n1"
echo "nmos_l2_gate_ff_um = $&cg_n2"
echo "nmos_l3_gate_ff_um = $&cg_n3"
echo "nmos_l4_gate_ff_um = $&cg_n4"
echo "nmos_l5_gate_ff_um = $&cg_n5"
echo "pmos_l1_gate_ff_um = $&cg_p1"
echo "pmos_l2_gate_ff_um = $&cg_p2"
echo "pmos_l3_gate_ff_um = $&cg_p3"
echo "pmos_l4_gate_ff_um = $&cg_p4"
echo "pmos_l5_gate_ff_um = $&cg_p5"
echo "nmos_drain_ff_um = $&cd_n"
echo "pmos_drain_ff_um = $&cd_p"
.endc
.end
