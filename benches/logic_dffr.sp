logic dffr timing bench

.param tmax=50p
.param tedge=0.1n
* d starts at d0, takes the other value at te1 and returns at te2; r rises again at trst
.param d0=0
.param te1=5n
.param te2=1u
.param trst=1u

* supply, and sources that the driver inverters turn over
Vdd vdd 0 {vdd}
Vclk clkn 0 pulse({vdd} 0 1.5n {tedge} {tedge} 3n 6n)
Vd dn 0 pwl(0 {vdd*(1-d0)} {te1} {vdd*(1-d0)} {te1+tedge} {vdd*d0} {te2} {vdd*d0} {te2+tedge} {vdd*(1-d0)})
Vr rn 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} {trst} {vdd} {trst+tedge} 0)

* drivers, flip-flop and four gate loads on q
xdrv_clk clkn clk vdd 0 inv
xdrv_d dn d vdd 0 inv
xdrv_r rn r vdd 0 inv
xdut d clk r q vdd 0 dffr
xload1 q l1 vdd 0 inv
xload2 q l2 vdd 0 inv
xload3 q l3 vdd 0 inv
xload4 q l4 vdd 0 inv

.csparam tmax={tmax}
.csparam half={vdd/2}

.control
set num_threads=1
save v(d) v(clk) v(r) v(q)

* The clock edge under test is the second, at 7.5 ns; the first, at 1.5 ns, loads the old
* value of d. Every trial is a run of its own. Trial 0 takes the long time and must capture,
* trial 1 the short time and must not, and later trials halve the interval between them.
set tc = 7.5e-9
set tstop = 10.5e-9
set tlong = 2.5e-9
set tshort = -1.5e-9
set tolerance = 5e-12

* searches 0 and 1 are setup, 2 and 3 hold; d starts low in 0 and 2
set search = 0
while $search < 4
  let old = $search % 2
  set d0 = "$&old"
  set trial = 0
  set lo = $tshort
  set hi = $tlong
  set best = 0
  while $trial < 40

    * pick the time of this trial
    if $trial = 0
      set time = $hi
    else
      if $trial = 1
        set time = $lo
      else
        let mid = ($lo + $hi)/2
        set time = "$&mid"
      end
    end

    * place the d edge before the clock edge, or its return after it
    if $search < 2
      let edge1 = $tc - $time
      let edge2 = 1e-6
      set dcross = 1
    else
      let edge1 = $tc - $tlong
      let edge2 = $tc + $time
      set dcross = 2
    end
    set te1 = "$&edge1"
    set te2 = "$&edge2"
    alterparam d0 = $d0
    alterparam te1 = $te1
    alterparam te2 = $te2
    reset
    tran $&tmax $tstop 0 $&tmax

    * Preset tq and settled, because a measure that finds nothing keeps the value that its
    * name held before. q must cross after the clock edge and stay on the new side.
    meas tran tclk when v(clk)=$&half rise=2
    meas tran tdata when v(d)=$&half cross=$dcross
    let tq = -1
    meas tran tq when v(q)=$&half cross=1 td=5n
    let settled = -1
    if tq > 0
      let sign = 1 - 2*$d0
      let qnew = sign*(v(q) - $&half)
      let after = tq + 0.2e-9
      meas tran settled min qnew from=$&after to=$tstop
    end
    let delay = tq - tclk
    if $search < 2
      let pintime = tclk - tdata
    else
      let pintime = tdata - tclk
    end
    set delay = "$&delay"
    set pintime = "$&pintime"
    let captured = (tq gt 0) and (settled gt 0)
    set captured = "$&captured"
    destroy all

    * judge the trial, with clock to q at most 10 % over the long trial's
    if $trial = 0
      if $captured = 0
        echo "Error: the dffr search $search does not capture at its long time"
        quit 1
      end
      set reference = $delay
      set best = $pintime
    else
      let late = $delay gt 1.1*$reference
      if $&late
        set captured = 0
      end
      if $trial = 1
        if $captured = 1
          echo "Error: the dffr search $search still captures at its short time"
          quit 1
        end
      else
        if $captured = 1
          set hi = $time
          set best = $pintime
        else
          set lo = $time
        end
      end
    end

    * stop once the interval is below the tolerance
    let width = $hi - $lo
    let trialnext = $trial + 1
    set trial = "$&trialnext"
    if $trial > 1
      if $&width < $tolerance
        break
      end
    end
  end

  * keep the figures of this search
  if $search = 0
    set reference_rise = $reference
    set setup_rise = $best
  end
  if $search = 1
    set reference_fall = $reference
    set setup_fall = $best
  end
  if $search = 2
    set hold_fall = $best
  end
  if $search = 3
    set hold_rise = $best
  end
  echo "search $search after $trial trials: $best s, clock to q $reference s"
  let next = $search + 1
  set search = "$&next"
end

* load a one, then raise r 2 ns after the clock edge
alterparam d0 = 0
alterparam te1 = 5e-9
alterparam te2 = 1e-6
alterparam trst = 9.5e-9
reset
tran $&tmax 12e-9 0 $&tmax
meas tran reset_q trig v(r) val=$&half rise=1 targ v(q) val=$&half fall=1

* convert to ns, the larger of the two edges of q or d
let dffr_clk_q_ns = 1e9*max($reference_rise, $reference_fall)
let dffr_reset_q_ns = 1e9*reset_q
let dffr_setup_rise_ns = 1e9*$setup_rise
let dffr_setup_fall_ns = 1e9*$setup_fall
let dffr_hold_rise_ns = 1e9*$hold_rise
let dffr_hold_fall_ns = 1e9*$hold_fall
let dffr_setup_ns = max(dffr_setup_rise_ns, dffr_setup_fall_ns)
let dffr_hold_ns = max(dffr_hold_rise_ns, dffr_hold_fall_ns)

echo "dffr_clk_q_ns = $&dffr_clk_q_ns"
echo "dffr_reset_q_ns = $&dffr_reset_q_ns"
echo "dffr_setup_rise_ns = $&dffr_setup_rise_ns"
echo "dffr_setup_fall_ns = $&dffr_setup_fall_ns"
echo "dffr_setup_ns = $&dffr_setup_ns"
echo "dffr_hold_rise_ns = $&dffr_hold_rise_ns"
echo "dffr_hold_fall_ns = $&dffr_hold_fall_ns"
echo "dffr_hold_ns = $&dffr_hold_ns"
.endc
.end
