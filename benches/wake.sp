Horam wake
* The macro starts as after a long power-down: VDDP, bit lines and sense
* nodes at 0 V, the cells at the checkerboard. The controller wakes it and
* reads all 16 words, from 15 down to 0, while the address pins hold 0 through
* the ramp. horam.wake judges every word and the wake time, and takes the
* in-rush (peak VDD current, its charge and the lowest VDD at the macro pin)
* over the wake cycle.

.model horam_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/wake.vvp"]
.include $ROOT/cells/horam.spice
.include $ROOT/benches/include/horam_harness.spice
.include $ROOT/benches/include/checkerboard.ic
.include $ROOT/benches/include/decayed.ic
.csparam vdd_cs={vdd}

* supplies
* VDD reaches the macro through 10 ohm of always-on grid, about 200 um of a
* 2 um Metal5 strap at 0.103 ohm/sq, so the in-rush shows as droop on the
* array supply
vvdd supply 0 {vdd}
rgrid supply vdd 10
vlogic logic 0 {vdd}
vvss vss 0 0

.control
save xmacro.xcol0.xcell1_q
save clk cs we pd a0 a1 a2 a3 done err0 err1 err2 err3 err4 err5 err6 err7
save xmacro.wl0 xmacro.wl1 xmacro.wl2 xmacro.wl3 xmacro.wl4 xmacro.wl5
save xmacro.wl6 xmacro.wl7 xmacro.wl8 xmacro.wl9 xmacro.wl10 xmacro.wl11
save xmacro.wl12 xmacro.wl13 xmacro.wl14 xmacro.wl15
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xmacro.vddp
save vdd vvdd#branch
* keep the default truncation tolerance, which the host's XSPICE devices
* would otherwise lower to 1 for the whole circuit
set xtrtol=7
* a 100 ps largest step: with the 200 ps default the run stopped at slow in
* a read ("timestep too small"); with this one it runs through at every
* corner on this layout (doc/failures.rst)
tran 200p 215n 0 100p
write wake.raw

* check that the stored words reached the extracted cells
let ic_q = -1
meas tran ic_q find v(xmacro.xcol0.xcell1_q) at=0
if abs(ic_q - vdd_cs) > 0.1
  echo "error: the initial state did not reach xmacro.xcol0.xcell1_q"
  quit 1
end

* VDDP 1 ns before PD falls, to show the decayed start
let half = 0.5*vdd_cs
let tpd = -1
meas tran tpd when v(pd)=$&half fall=1
if tpd < 0
  echo "error: PD never fell"
  quit 1
end
let tbefore = tpd - 1e-9
let vddp_start = 1
meas tran vddp_start find v(xmacro.vddp) at=$&tbefore
let vddp_before_wake_mV = 1e3*vddp_start
echo "vddp_before_wake_mV = $&vddp_before_wake_mV"
rusage time
.endc
.end
