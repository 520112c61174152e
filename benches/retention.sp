Horam retention through power-down
* The macro enters power-down from the active state: VDDP and the bit lines at
* VDD, the checkerboard stored, CLK, CS, WE, A and D held low as the controller
* holds them. PD rises through its kit buffer at 5 ns, the header turns off,
* and VDDP and the released bit lines decay while the word lines are held
* only by their clamps. Every stored bit is checked at the end of the window.

.include $ROOT/cells/horam.spice
.include sg13g2_stdcell.spice
.csparam vdd_cs={vdd}

* standby window
* VDDP falls below 0.1 V after about 7.2 us at fast, 85 C, the quickest
* decay of any corner.
.param window=10u
.csparam window={window}

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vvss vss 0 0

* PD raised through the buffer that reaches the macro's pin
vpdsrc pdsrc 0 pwl(0 0 5n 0 5.1n {vdd})
rpd pdsrc pdin 1k
xbpd pd pdin logic vss sg13g2_buf_4

* other pins held low through kit buffers
vlow lowsrc 0 0
rlow lowsrc low 1k
xbclk clk low logic vss sg13g2_buf_8
xbcs cs low logic vss sg13g2_buf_2
xbwe we low logic vss sg13g2_buf_2
xba a low logic vss sg13g2_buf_2
xbd d low logic vss sg13g2_buf_2

* macro
xmacro vdd vss pd clk cs we a a a a d d d d d d d d d d d d d d d d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 horam

* active, precharged periphery, stored checkerboard
.include $ROOT/benches/include/precharged.ic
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
save xmacro.vddp pd
tran 10n $&window

* check that PD rose and VDDP started at VDD
let half = 0.5*vdd_cs
let tpd = -1
meas tran tpd when v(pd)=$&half rise=1
if tpd < 0
  echo "error: PD never rose"
  quit 1
end
let vddp_start = -1
meas tran vddp_start find v(xmacro.vddp) at=1n
if vddp_start < 0.95*vdd_cs
  echo "error: VDDP did not start at VDD"
  quit 1
end

* VDDP along the window, for the log
foreach part 0.1 0.25 0.5 0.75
  let moment = $part*window
  let level = -1
  meas tran level find v(xmacro.vddp) at=$&moment
  let moment_us = 1e6*moment
  let level_mV = 1e3*level
  echo "retention: VDDP at $&moment_us us is $&level_mV mV"
end
let vddp = v(xmacro.vddp)
let vddp_end_mV = 1e3*vddp[length(vddp) - 1]
echo "vddp_end_mV = $&vddp_end_mV"
if vddp_end_mV < 100
  let t_low = -1
  meas tran t_low when v(xmacro.vddp)=0.1 fall=1
  let t_low_us = 1e6*t_low
  echo "retention: VDDP below 100 mV from $&t_low_us us"
end

* check every stored bit at the end of the window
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
      echo "retention: $cell flipped"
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
