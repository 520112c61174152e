Horam read access
* Reads of complementary words (5, 6, then 5 again) move every Q bit in both
* directions. t_access runs from CLK at the macro pin (50%) to the slowest Q
* bit within 10% of its final rail. The bit-line split is the smallest
* |BL - BLB| over the 16 columns as SAE crosses VDD/2 in each read.

* every level that a configuration may leave out of its library
.include $ROOT/cells/horam_timing.spice
.include $ROOT/cells/horam_header.spice
.include $ROOT/cells/horam_predecoder.spice
.include $ROOT/cells/horam_row.spice
.include $ROOT/cells/horam.spice
* kit standard cells, found on the kit's source path
.include sg13g2_stdcell.spice
.csparam vdd_cs={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bench clock through its source impedance and a kit driver
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xbclk clk clkin vdd vss sg13g2_buf_8

* controls, driven from the falling edge through kit buffers
vcs cssrc 0 pwl(0 0 9.9n 0 10n {vdd})
vwe wesrc 0 0
va0 a0src 0 pwl(0 {vdd} 19.9n {vdd} 20n 0 29.9n 0 30n {vdd})
va1 a1src 0 pwl(0 0 19.9n 0 20n {vdd} 29.9n {vdd} 30n 0)
va2 a2src 0 pwl(0 {vdd} 9.9n {vdd} 10n {vdd})
va3 a3src 0 0
vpd pdsrc 0 0
vd dsrc 0 0
xbcs cs cssrc vdd vss sg13g2_buf_2
xbwe we wesrc vdd vss sg13g2_buf_2
xba0 a0 a0src vdd vss sg13g2_buf_2
xba1 a1 a1src vdd vss sg13g2_buf_2
xba2 a2 a2src vdd vss sg13g2_buf_2
xba3 a3 a3src vdd vss sg13g2_buf_2
xbpd pd pdsrc vdd vss sg13g2_buf_4
xbd d dsrc vdd vss sg13g2_buf_2

* macro
xmacro vdd vss pd clk cs we a0 a1 a2 a3 d d d d d d d d d d d d d d d d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 horam

* Q loads: the controller's input buffer and wire
xl0 ql0 q0 vdd vss sg13g2_buf_1
xl1 ql1 q1 vdd vss sg13g2_buf_1
xl2 ql2 q2 vdd vss sg13g2_buf_1
xl3 ql3 q3 vdd vss sg13g2_buf_1
xl4 ql4 q4 vdd vss sg13g2_buf_1
xl5 ql5 q5 vdd vss sg13g2_buf_1
xl6 ql6 q6 vdd vss sg13g2_buf_1
xl7 ql7 q7 vdd vss sg13g2_buf_1
xl8 ql8 q8 vdd vss sg13g2_buf_1
xl9 ql9 q9 vdd vss sg13g2_buf_1
xl10 ql10 q10 vdd vss sg13g2_buf_1
xl11 ql11 q11 vdd vss sg13g2_buf_1
xl12 ql12 q12 vdd vss sg13g2_buf_1
xl13 ql13 q13 vdd vss sg13g2_buf_1
xl14 ql14 q14 vdd vss sg13g2_buf_1
xl15 ql15 q15 vdd vss sg13g2_buf_1
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f
cq9 q9 vss 10f
cq10 q10 vss 10f
cq11 q11 vss 10f
cq12 q12 vss 10f
cq13 q13 vss 10f
cq14 q14 vss 10f
cq15 q15 vss 10f

* stored words: checkerboard, word w bit b is (w + b) mod 2
.ic v(xmacro.xcol0.xcell5_q)=1 v(xmacro.xcol0.xcell5_qb)=0
.ic v(xmacro.xcol1.xcell5_q)=0 v(xmacro.xcol1.xcell5_qb)=1
.ic v(xmacro.xcol2.xcell5_q)=1 v(xmacro.xcol2.xcell5_qb)=0
.ic v(xmacro.xcol3.xcell5_q)=0 v(xmacro.xcol3.xcell5_qb)=1
.ic v(xmacro.xcol4.xcell5_q)=1 v(xmacro.xcol4.xcell5_qb)=0
.ic v(xmacro.xcol5.xcell5_q)=0 v(xmacro.xcol5.xcell5_qb)=1
.ic v(xmacro.xcol6.xcell5_q)=1 v(xmacro.xcol6.xcell5_qb)=0
.ic v(xmacro.xcol7.xcell5_q)=0 v(xmacro.xcol7.xcell5_qb)=1
.ic v(xmacro.xcol8.xcell5_q)=1 v(xmacro.xcol8.xcell5_qb)=0
.ic v(xmacro.xcol9.xcell5_q)=0 v(xmacro.xcol9.xcell5_qb)=1
.ic v(xmacro.xcol10.xcell5_q)=1 v(xmacro.xcol10.xcell5_qb)=0
.ic v(xmacro.xcol11.xcell5_q)=0 v(xmacro.xcol11.xcell5_qb)=1
.ic v(xmacro.xcol12.xcell5_q)=1 v(xmacro.xcol12.xcell5_qb)=0
.ic v(xmacro.xcol13.xcell5_q)=0 v(xmacro.xcol13.xcell5_qb)=1
.ic v(xmacro.xcol14.xcell5_q)=1 v(xmacro.xcol14.xcell5_qb)=0
.ic v(xmacro.xcol15.xcell5_q)=0 v(xmacro.xcol15.xcell5_qb)=1
.ic v(xmacro.xcol0.xcell6_q)=0 v(xmacro.xcol0.xcell6_qb)=1
.ic v(xmacro.xcol1.xcell6_q)=1 v(xmacro.xcol1.xcell6_qb)=0
.ic v(xmacro.xcol2.xcell6_q)=0 v(xmacro.xcol2.xcell6_qb)=1
.ic v(xmacro.xcol3.xcell6_q)=1 v(xmacro.xcol3.xcell6_qb)=0
.ic v(xmacro.xcol4.xcell6_q)=0 v(xmacro.xcol4.xcell6_qb)=1
.ic v(xmacro.xcol5.xcell6_q)=1 v(xmacro.xcol5.xcell6_qb)=0
.ic v(xmacro.xcol6.xcell6_q)=0 v(xmacro.xcol6.xcell6_qb)=1
.ic v(xmacro.xcol7.xcell6_q)=1 v(xmacro.xcol7.xcell6_qb)=0
.ic v(xmacro.xcol8.xcell6_q)=0 v(xmacro.xcol8.xcell6_qb)=1
.ic v(xmacro.xcol9.xcell6_q)=1 v(xmacro.xcol9.xcell6_qb)=0
.ic v(xmacro.xcol10.xcell6_q)=0 v(xmacro.xcol10.xcell6_qb)=1
.ic v(xmacro.xcol11.xcell6_q)=1 v(xmacro.xcol11.xcell6_qb)=0
.ic v(xmacro.xcol12.xcell6_q)=0 v(xmacro.xcol12.xcell6_qb)=1
.ic v(xmacro.xcol13.xcell6_q)=1 v(xmacro.xcol13.xcell6_qb)=0
.ic v(xmacro.xcol14.xcell6_q)=0 v(xmacro.xcol14.xcell6_qb)=1
.ic v(xmacro.xcol15.xcell6_q)=1 v(xmacro.xcol15.xcell6_qb)=0

.control
save xmacro.xcol0.xcell5_q
save clk xmacro.wl5 xmacro.wl6 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save xmacro.sae xmacro.xcol0.bl xmacro.xcol0.blb xmacro.xcol1.bl xmacro.xcol1.blb
save xmacro.xcol2.bl xmacro.xcol2.blb xmacro.xcol3.bl xmacro.xcol3.blb
save xmacro.xcol4.bl xmacro.xcol4.blb xmacro.xcol5.bl xmacro.xcol5.blb
save xmacro.xcol6.bl xmacro.xcol6.blb xmacro.xcol7.bl xmacro.xcol7.blb
save xmacro.xcol8.bl xmacro.xcol8.blb xmacro.xcol9.bl xmacro.xcol9.blb
save xmacro.xcol10.bl xmacro.xcol10.blb xmacro.xcol11.bl xmacro.xcol11.blb
save xmacro.xcol12.bl xmacro.xcol12.blb xmacro.xcol13.bl xmacro.xcol13.blb
save xmacro.xcol14.bl xmacro.xcol14.blb xmacro.xcol15.bl xmacro.xcol15.blb
tran 50p 42n
wrdata access_wave.dat v(clk) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.xcol0.bl) v(xmacro.xcol0.blb) v(xmacro.sae) v(q0)

* check that the stored words reached the extracted cells
let ic_q = -1
meas tran ic_q find v(xmacro.xcol0.xcell5_q) at=0
if abs(ic_q - 1) > 0.1
  echo "error: the initial state did not reach xmacro.xcol0.xcell5_q"
  quit 1
end

* access time of both reads that flip every bit
* Word 6 holds 1 in the odd bits and word 5 in the even ones. t_first runs
* from the same clock edge to the first Q bit that leaves its old rail by 10%
* of VDD, the earliest movement that the capturing flop's hold must allow.
let worst = 0
let first = 1
let late_high = 0.9*vdd_cs
let late_low = 0.1*vdd_cs
let early_high = 0.1*vdd_cs
let early_low = 0.9*vdd_cs
let half = 0.5*vdd_cs
let tclk25 = -1
let tclk35 = -1
meas tran tclk25 when v(clk)=$&half rise=1 td=24n
meas tran tclk35 when v(clk)=$&half rise=1 td=34n
if tclk25 < 0 or tclk35 < 0
  echo "error: clock edge missing"
  quit 1
end
foreach bit 1 3 5 7 9 11 13 15
  let tq = -1
  meas tran tq when v(q$bit)=$&late_high rise=1 td=24n
  if tq < 0
    echo "error: Q$bit did not rise in the read of word 6"
    quit 1
  end
  if tq - tclk25 > worst
    let worst = tq - tclk25
  end
  let tq = -1
  meas tran tq when v(q$bit)=$&early_high rise=1 td=24n
  if tq < 0
    echo "error: Q$bit did not start to rise in the read of word 6"
    quit 1
  end
  if tq - tclk25 < first
    let first = tq - tclk25
  end
end
foreach bit 0 2 4 6 8 10 12 14
  let tq = -1
  meas tran tq when v(q$bit)=$&late_low fall=1 td=24n
  if tq < 0
    echo "error: Q$bit did not fall in the read of word 6"
    quit 1
  end
  if tq - tclk25 > worst
    let worst = tq - tclk25
  end
  let tq = -1
  meas tran tq when v(q$bit)=$&early_low fall=1 td=24n
  if tq < 0
    echo "error: Q$bit did not start to fall in the read of word 6"
    quit 1
  end
  if tq - tclk25 < first
    let first = tq - tclk25
  end
end
foreach bit 0 2 4 6 8 10 12 14
  let tq = -1
  meas tran tq when v(q$bit)=$&late_high rise=1 td=34n
  if tq < 0
    echo "error: Q$bit did not rise in the read of word 5"
    quit 1
  end
  if tq - tclk35 > worst
    let worst = tq - tclk35
  end
  let tq = -1
  meas tran tq when v(q$bit)=$&early_high rise=1 td=34n
  if tq < 0
    echo "error: Q$bit did not start to rise in the read of word 5"
    quit 1
  end
  if tq - tclk35 < first
    let first = tq - tclk35
  end
end
foreach bit 1 3 5 7 9 11 13 15
  let tq = -1
  meas tran tq when v(q$bit)=$&late_low fall=1 td=34n
  if tq < 0
    echo "error: Q$bit did not fall in the read of word 5"
    quit 1
  end
  if tq - tclk35 > worst
    let worst = tq - tclk35
  end
  let tq = -1
  meas tran tq when v(q$bit)=$&early_low fall=1 td=34n
  if tq < 0
    echo "error: Q$bit did not start to fall in the read of word 5"
    quit 1
  end
  if tq - tclk35 < first
    let first = tq - tclk35
  end
end
let t_access_ns = worst*1e9
let t_first_ns = first*1e9

* word line end against clk falling
let tw6 = -1
let tw5 = -1
let tf25 = -1
let tf35 = -1
meas tran tw6 when v(xmacro.wl6)=$&half fall=1 td=24n
meas tran tf25 when v(clk)=$&half fall=1 td=24n
meas tran tw5 when v(xmacro.wl5)=$&half fall=1 td=34n
meas tran tf35 when v(clk)=$&half fall=1 td=34n
if tw6 < 0 or tw5 < 0 or tf25 < 0 or tf35 < 0
  echo "error: word line or clock edge missing"
  quit 1
end
let m6 = tf25 - tw6
let m5 = tf35 - tw5
let wl_margin_ns = 1e9*m6
if m5 < m6
  let wl_margin_ns = 1e9*m5
end

* bit-line split at SAE in the reads of words 5, 6 and 5
let split = 1e3
foreach edge 15n 25n 35n
  let tsae = -1
  meas tran tsae when v(xmacro.sae)=$&half rise=1 td=$edge
  if tsae < 0
    echo "error: SAE did not fire in the read after $edge"
    quit 1
  end
  let smallest = 1e3
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vbl = 1e3
    let vblb = 1e3
    meas tran vbl find v(xmacro.xcol{$column}.bl) at=$&tsae
    meas tran vblb find v(xmacro.xcol{$column}.blb) at=$&tsae
    if vbl > 100 or vblb > 100
      echo "error: bit lines of column $column not measured at SAE"
      quit 1
    end
    if abs(vbl - vblb) < smallest
      let smallest = abs(vbl - vblb)
    end
  end
  let smallest_mV = 1e3*smallest
  echo "access: read after $edge splits the bit lines by at least $&smallest_mV mV at SAE"
  if smallest < split
    let split = smallest
  end
end
let bl_split_mV = 1e3*split

echo "t_access_ns = $&t_access_ns"
echo "t_first_ns = $&t_first_ns"
echo "wl_margin_ns = $&wl_margin_ns"
echo "bl_split_mV = $&bl_split_mV"
.endc
.end
