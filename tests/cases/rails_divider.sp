rails error of a resistor divider

* out = vh * 65/66 sits 0.1 V under vh = 6.6 V in the high window, and 0.05 V over vl = 9.7 V
* with vh = 9.9 V in the low window. XM1's largest pair is |Vdb| = 9.9 V in the low window.
* A high window read against vl gives 3.2 V and a low window read against vh gives 0.15 V, so a
* mixed-up tag shows.
Vdd vdd 0 3.3
Vh hi 0 pwl(0 6.6 1.2u 6.6 1.3u 9.9)
Vl lo 0 pwl(0 3.3 1.2u 3.3 1.3u 9.7)
xdut 0 0 hi lo tap vdd 0 divider
.save v(hi) v(lo) v(tap) v(vdd)

.control
tran 10n 2u
echo "window 5e-07 1e-06 high"
echo "window 1.5e-06 2e-06 low"
echo "done = 1"
write divider.raw
.endc
.end
