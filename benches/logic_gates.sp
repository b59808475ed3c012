logic gates delay bench

.param tmax=20p
.param tedge=0.1n

* supply and the stimulus of every driver
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n {tedge} {tedge} 4n 10n)

* inv
xdrv_inv in a_inv vdd 0 inv
xinv a_inv y_inv vdd 0 inv
xload_inv1 y_inv l_inv1 vdd 0 inv
xload_inv2 y_inv l_inv2 vdd 0 inv
xload_inv3 y_inv l_inv3 vdd 0 inv
xload_inv4 y_inv l_inv4 vdd 0 inv

* nand2 through a, b high
xdrv_nanda in a_nanda vdd 0 inv
xnanda a_nanda vdd y_nanda vdd 0 nand2
xload_nanda1 y_nanda l_nanda1 vdd 0 inv
xload_nanda2 y_nanda l_nanda2 vdd 0 inv
xload_nanda3 y_nanda l_nanda3 vdd 0 inv
xload_nanda4 y_nanda l_nanda4 vdd 0 inv

* nand2 through b, a high
xdrv_nandb in b_nandb vdd 0 inv
xnandb vdd b_nandb y_nandb vdd 0 nand2
xload_nandb1 y_nandb l_nandb1 vdd 0 inv
xload_nandb2 y_nandb l_nandb2 vdd 0 inv
xload_nandb3 y_nandb l_nandb3 vdd 0 inv
xload_nandb4 y_nandb l_nandb4 vdd 0 inv

* nor2 through a, b low
xdrv_nora in a_nora vdd 0 inv
xnora a_nora 0 y_nora vdd 0 nor2
xload_nora1 y_nora l_nora1 vdd 0 inv
xload_nora2 y_nora l_nora2 vdd 0 inv
xload_nora3 y_nora l_nora3 vdd 0 inv
xload_nora4 y_nora l_nora4 vdd 0 inv

* nor2 through b, a low
xdrv_norb in b_norb vdd 0 inv
xnorb 0 b_norb y_norb vdd 0 nor2
xload_norb1 y_norb l_norb1 vdd 0 inv
xload_norb2 y_norb l_norb2 vdd 0 inv
xload_norb3 y_norb l_norb3 vdd 0 inv
xload_norb4 y_norb l_norb4 vdd 0 inv

* invg with en high
xdrv_invg in a_invg vdd 0 inv
xinvg a_invg vdd y_invg vdd 0 invg
xload_invg1 y_invg l_invg1 vdd 0 inv
xload_invg2 y_invg l_invg2 vdd 0 inv
xload_invg3 y_invg l_invg3 vdd 0 inv
xload_invg4 y_invg l_invg4 vdd 0 inv

* nor2g through a, b low, en high
xdrv_norga in a_norga vdd 0 inv
xnorga a_norga 0 vdd y_norga vdd 0 nor2g
xload_norga1 y_norga l_norga1 vdd 0 inv
xload_norga2 y_norga l_norga2 vdd 0 inv
xload_norga3 y_norga l_norga3 vdd 0 inv
xload_norga4 y_norga l_norga4 vdd 0 inv

* nor2g through b, a low, en high
xdrv_norgb in b_norgb vdd 0 inv
xnorgb 0 b_norgb vdd y_norgb vdd 0 nor2g
xload_norgb1 y_norgb l_norgb1 vdd 0 inv
xload_norgb2 y_norgb l_norgb2 vdd 0 inv
xload_norgb3 y_norgb l_norgb3 vdd 0 inv
xload_norgb4 y_norgb l_norgb4 vdd 0 inv

* invg at rest, en low
xdrv_invgr in a_invgr vdd 0 inv
xinvgr a_invgr 0 y_invgr vdd 0 invg
xload_invgr1 y_invgr l_invgr1 vdd 0 inv
xload_invgr2 y_invgr l_invgr2 vdd 0 inv
xload_invgr3 y_invgr l_invgr3 vdd 0 inv
xload_invgr4 y_invgr l_invgr4 vdd 0 inv

* nor2g at rest, b and en low
xdrv_norgr in a_norgr vdd 0 inv
xnorgr a_norgr 0 0 y_norgr vdd 0 nor2g
xload_norgr1 y_norgr l_norgr1 vdd 0 inv
xload_norgr2 y_norgr l_norgr2 vdd 0 inv
xload_norgr3 y_norgr l_norgr3 vdd 0 inv
xload_norgr4 y_norgr l_norgr4 vdd 0 inv

.csparam tmax={tmax}
.csparam half={vdd/2}

.control
set num_threads=1
tran $&tmax 10n 0 $&tmax

* measure each input, falling then rising
meas tran inv_fall_in trig v(a_inv) val=$&half fall=1 targ v(y_inv) val=$&half rise=1
meas tran inv_rise_in trig v(a_inv) val=$&half rise=1 targ v(y_inv) val=$&half fall=1
meas tran nanda_fall_in trig v(a_nanda) val=$&half fall=1 targ v(y_nanda) val=$&half rise=1
meas tran nanda_rise_in trig v(a_nanda) val=$&half rise=1 targ v(y_nanda) val=$&half fall=1
meas tran nandb_fall_in trig v(b_nandb) val=$&half fall=1 targ v(y_nandb) val=$&half rise=1
meas tran nandb_rise_in trig v(b_nandb) val=$&half rise=1 targ v(y_nandb) val=$&half fall=1
meas tran nora_fall_in trig v(a_nora) val=$&half fall=1 targ v(y_nora) val=$&half rise=1
meas tran nora_rise_in trig v(a_nora) val=$&half rise=1 targ v(y_nora) val=$&half fall=1
meas tran norb_fall_in trig v(b_norb) val=$&half fall=1 targ v(y_norb) val=$&half rise=1
meas tran norb_rise_in trig v(b_norb) val=$&half rise=1 targ v(y_norb) val=$&half fall=1
meas tran invg_fall_in trig v(a_invg) val=$&half fall=1 targ v(y_invg) val=$&half rise=1
meas tran invg_rise_in trig v(a_invg) val=$&half rise=1 targ v(y_invg) val=$&half fall=1
meas tran norga_fall_in trig v(a_norga) val=$&half fall=1 targ v(y_norga) val=$&half rise=1
meas tran norga_rise_in trig v(a_norga) val=$&half rise=1 targ v(y_norga) val=$&half fall=1
meas tran norgb_fall_in trig v(b_norgb) val=$&half fall=1 targ v(y_norgb) val=$&half rise=1
meas tran norgb_rise_in trig v(b_norgb) val=$&half rise=1 targ v(y_norgb) val=$&half fall=1

* take the larger edge and input, in ns
let inv_delay_ns = 1e9*max(inv_fall_in, inv_rise_in)
let nand2_delay_ns = 1e9*max(max(nanda_fall_in, nanda_rise_in), max(nandb_fall_in, nandb_rise_in))
let nor2_delay_ns = 1e9*max(max(nora_fall_in, nora_rise_in), max(norb_fall_in, norb_rise_in))
let invg_delay_ns = 1e9*max(invg_fall_in, invg_rise_in)
let nor2g_delay_ns = 1e9*max(max(norga_fall_in, norga_rise_in), max(norgb_fall_in, norgb_rise_in))

* find the largest |y| with en low
meas tran invgr_high max v(y_invgr) from=0 to=10n
meas tran invgr_low min v(y_invgr) from=0 to=10n
meas tran norgr_high max v(y_norgr) from=0 to=10n
meas tran norgr_low min v(y_norgr) from=0 to=10n
let invg_rest_v = max(invgr_high, -invgr_low)
let nor2g_rest_v = max(norgr_high, -norgr_low)

echo "inv_delay_ns = $&inv_delay_ns"
echo "nand2_delay_ns = $&nand2_delay_ns"
echo "nor2_delay_ns = $&nor2_delay_ns"
echo "invg_delay_ns = $&invg_delay_ns"
echo "nor2g_delay_ns = $&nor2g_delay_ns"
echo "invg_rest_v = $&invg_rest_v"
echo "nor2g_rest_v = $&nor2g_rest_v"
.endc
.end
