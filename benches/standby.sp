Horam standby current
* The macro sits in power-down with the checkerboard stored, its pins at the
* levels that the controller leaves there: PD high, CLK, CS, WE, A and D low.
* VDDP starts collapsed at 0 V, the state after a long sleep. Standby current
* is what enters the macro through VDD and through every input pin. The kit
* buffers have their own supply. After the standby window the clock runs for
* 20 cycles at 100 MHz, and the charge into the CLK pin on its rising edges
* gives the cost of a clock left running in power-down. Every stored bit is
* checked at the end of the run.

.include $ROOT/cells/horam.spice
.include sg13g2_stdcell.spice
.csparam vdd_cs={vdd}

* clock start, 50 ns after the standby window
.param clock_start=10.05u
.csparam clock_start={clock_start}

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vvss vss 0 0

* pins held through kit buffers
vhigh highsrc 0 {vdd}
rhigh highsrc high 1k
vlow lowsrc 0 0
rlow lowsrc low 1k
xbpd pd_drive high logic vss sg13g2_buf_4
xbcs cs_drive low logic vss sg13g2_buf_2
xbwe we_drive low logic vss sg13g2_buf_2
xba a_drive low logic vss sg13g2_buf_2
xbd d_drive low logic vss sg13g2_buf_2

* bench clock through its source impedance and a kit driver, low until
* clock_start
vclk clksrc 0 pulse(0 {vdd} {clock_start} 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xbclk clk_drive clkin logic vss sg13g2_buf_8

* pin ammeters
* A0 to A3 share one buffer and one ammeter, and so do D0 to D15
vipd pd_drive pd 0
viclk clk_drive clk 0
vics cs_drive cs 0
viwe we_drive we 0
via a_drive a 0
vid d_drive d 0

* macro
xmacro vdd vss pd clk cs we a a a a d d d d d d d d d d d d d d d d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 horam

* decayed periphery, stored checkerboard
.ic v(xmacro.vddp)=0
.include $ROOT/benches/include/checkerboard.ic

.control
* save both nodes of every stored bit
let column = 0
while column < 16
  let word = 0
  while word < 16
    save xmacro.xcol{$&column}.xcell{$&word}_q xmacro.xcol{$&column}.xcell{$&word}_qb
    let word = word + 1
  end
  let column = column + 1
end
save vvdd#branch vipd#branch viclk#branch vics#branch viwe#branch via#branch vid#branch
save xmacro.vddp
let tstop = clock_start + 205e-9
* a 20 ns largest step through the quiet window: against the default, the
* 2 ns print step, it takes a third of the run time, and every figure moves
* by 0.2% or less (signoff sim standby, fast, 85 C)
tran 2n $&tstop 0 20n

* check that the stored words reached the extracted cells
let ic_q = -1
meas tran ic_q find v(xmacro.xcol0.xcell1_q) at=0
if abs(ic_q - vdd_cs) > 0.1
  echo "error: the initial state did not reach xmacro.xcol0.xcell1_q"
  quit 1
end

* current into the macro: VDD and every input pin
let i_vdd = -vvdd#branch
let i_pins = vipd#branch + viclk#branch + vics#branch + viwe#branch + via#branch + vid#branch
let i_total = i_vdd + i_pins

* settle: the last two microseconds must agree within 1%
let early = 0
let late = 0
let vdd_part = 0
let pin_part = 0
meas tran early avg i_total from=8u to=9u
meas tran late avg i_total from=9u to=10u
meas tran vdd_part avg i_vdd from=9u to=10u
meas tran pin_part avg i_pins from=9u to=10u
if early = 0 or late = 0 or vdd_part = 0 or pin_part = 0
  echo "error: standby current not measured"
  quit 1
end

* each pin on its own, for the log
foreach pin vipd viclk vics viwe via vid
  let part = 1
  meas tran part avg i($pin) from=9u to=10u
  if part = 1
    echo "error: current of $pin not measured"
    quit 1
  end
  let part_nA = part*1e9
  echo "standby: $pin carries $&part_nA nA into the macro"
end
let vddp_end = -1
meas tran vddp_end avg v(xmacro.vddp) from=9u to=10u
if vddp_end = -1
  echo "error: VDDP not measured"
  quit 1
end
let vddp_mV = vddp_end*1e3
echo "standby: VDDP settles at $&vddp_mV mV"

let i_standby_nA = late*1e9
let i_vdd_nA = vdd_part*1e9
let i_pins_nA = pin_part*1e9
let drift_pct = 100*abs(late - early)/abs(late)
echo "i_standby_nA = $&i_standby_nA"
echo "i_vdd_nA = $&i_vdd_nA"
echo "i_pins_nA = $&i_pins_nA"
echo "settle_drift_pct = $&drift_pct"
if drift_pct > 1
  echo "error: standby current not settled"
  quit 1
end

* clock cost: the charge into CLK from each rising edge of the source to its
* falling edge, averaged over 20 edges, at 100 MHz
let charge = 0
let edges = 0
let edge = 0
while edge < 20
  let from = clock_start + edge*10e-9
  let to = from + 5e-9
  let q = -1
  meas tran q integ viclk#branch from=$&from to=$&to
  if q <= 0
    echo "error: no charge into CLK on rising edge $&edge"
    quit 1
  end
  let charge = charge + q
  let edges = edges + 1
  let edge = edge + 1
end
let charge_fC = 1e15*charge/edges
echo "standby: $&edges rising edges, $&charge_fC fC each into CLK"
let clk_cost_uA = 1e6*1e8*charge/edges
echo "clk_cost_uA = $&clk_cost_uA"

* check every stored bit at the end of the run
* The split is q - qb signed by the stored checkerboard value, so a flipped
* cell reads negative. A bit whose nodes are missing stops the run.
let flipped = 0
let min_split = vdd_cs
let column = 0
while column < 16
  let word = 0
  while word < 16
    set cell = "xmacro.xcol{$&column}.xcell{$&word}"
    let split = 0
    let split = v({$cell}_q) - v({$cell}_qb)
    if length(split) < 2
      echo "error: the stored bit of $cell not measured"
      quit 1
    end
    let sign = 2*((word + column) % 2) - 1
    let start = sign*split[0]
    let final = sign*split[length(split) - 1]
    if start < 0.9*vdd_cs
      echo "error: the initial state did not reach $cell"
      quit 1
    end
    if final < 0
      let flipped = flipped + 1
      echo "standby: $cell flipped"
    end
    if final < min_split
      let min_split = final
    end
    let word = word + 1
  end
  let column = column + 1
end
let min_split_mV = 1e3*min_split
echo "flipped_bits = $&flipped"
echo "min_split_mV = $&min_split_mV"
rusage time
.endc
.end
