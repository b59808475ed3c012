pump2 steady bench

* Code 00 at 200 uA and 20 MHz from power-up. The window starts settle periods after the first
* clock edge and runs window periods (pump2 datasheet, Benches).
.param fclk=20e6
.param tper={1/fclk}
.param iload=200e-6
.param d1=0
.param d2=0
.param tramp=0.5u
.param settle=100
.param window=10
.param tmax=0.5n

.include pump2_power_up.inc

.save v(vout) v(xdut.o1)

.csparam win0={5n+settle*tper}
.csparam win1={5n+(settle+window)*tper}
.csparam tmax={tmax}

.control
set num_threads=1
tran $&tmax $&win1 $&win0 $&tmax
meas tran vout_v avg v(vout) from=$&win0 to=$&win1
meas tran o1_v avg v(xdut.o1) from=$&win0 to=$&win1
echo "vout_v = $&vout_v"
echo "o1_v = $&o1_v"
echo "window $&win0 $&win1"
write steady.raw
.endc
.end
