one sg13_hv_nmos at fixed terminal voltages

* drain 3.0 V, gate 1.0 V, source 0 V, body -0.5 V: |Vdb| = 3.5 V is the largest pair
Vd d 0 3.0
Vg g 0 1.0
Vb b 0 -0.5
xdut d g 0 b probe

.control
tran 1n 20n
echo "window 5e-09 2e-08"
echo "done = 1"
write probe.raw
.endc
.end
