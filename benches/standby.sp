Horam standby current
* The macro sits in power-down with the checkerboard stored, CLK and CS low.
* VDDP starts collapsed at 0 V, the state after a long sleep. Only the
* macro's VDD is measured, and the kit buffers have their own supply.

.include $ROOT/cells/horam_decoder.spice
.include $ROOT/cells/horam.spice
.include sg13g2_stdcell.spice

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vvss vss 0 0

* pins held through kit buffers
vhigh highsrc 0 {vdd}
rhigh highsrc high 1k
vlow lowsrc 0 0
rlow lowsrc low 1k
xbpd pd high logic vss sg13g2_buf_4
xbclk clk low logic vss sg13g2_buf_8
xbcs cs low logic vss sg13g2_buf_2
xbwe we low logic vss sg13g2_buf_2
xba a low logic vss sg13g2_buf_2
xbd d low logic vss sg13g2_buf_2

* macro
xmacro vdd vss pd clk cs we a a a a d d d d d d d d d d d d d d d d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 horam

* decayed periphery, stored checkerboard
.ic v(xmacro.vddp)=0
.include $ROOT/benches/include/checkerboard.ic

.control
save vvdd#branch xmacro.vddp
tran 2n 10u

* settle: the last two microseconds must agree within 1%
let early = 0
let late = 0
meas tran early avg vvdd#branch from=8u to=9u
meas tran late avg vvdd#branch from=9u to=10u
if early = 0 or late = 0
  echo "error: supply current not measured"
  quit 1
end
let i_standby_nA = -late*1e9
let drift_pct = 100*abs(late - early)/abs(late)
echo "i_standby_nA = $&i_standby_nA"
echo "settle_drift_pct = $&drift_pct"
if drift_pct > 1
  echo "error: standby current not settled"
  quit 1
end
.endc
.end
