Horam active power
* The controller wakes the macro, then alternates a write and a read of the
* same word for 20 cycles at 100 MHz, with the address stepping by 7 and the
* data changing every write. p_active is the mean power into the macro's VDD
* over those 20 whole cycles. The kit cells and the host sit on their own
* supply. The top carries an ammeter in each block's supply
* (benches/macro_views.py), so the deck also prints the power of each
* block and the energy of a write and of a read cycle.

.model horam_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/power.vvp"]
.include $ROOT/build/benches/horam_probed.spice
.include $ROOT/benches/include/horam_harness.spice
.include $ROOT/benches/include/checkerboard.ic
.csparam vdd_cs={vdd}

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vvss vss 0 0

.control
save xmacro.xcol0.xcell1_q
save clk cs done err0 err1 err2 err3 err4 err5 err6 err7 vvdd#branch
save v.xmacro.vprobe_header#branch v.xmacro.vprobe_array#branch
save v.xmacro.vprobe_timing#branch v.xmacro.vprobe_decoder#branch
save v.xmacro.vprobe_columns#branch
* keep the default truncation tolerance, which the host's XSPICE devices
* would otherwise lower to 1 for the whole circuit
set xtrtol=7
tran 200p 280n

* check that the stored words reached the extracted cells
let ic_q = -1
meas tran ic_q find v(xmacro.xcol0.xcell1_q) at=0
if abs(ic_q - vdd_cs) > 0.1
  echo "error: the initial state did not reach xmacro.xcol0.xcell1_q"
  quit 1
end

* whole cycles from the first access on
let half = 0.5*vdd_cs
let tcs = -1
let tstart = -1
let iavg = 0
meas tran tcs when v(cs)=$&half rise=1
if tcs < 0
  echo "error: CS never rose"
  quit 1
end
meas tran tstart when v(clk)=$&half rise=1 td=$&tcs
if tstart < 0
  echo "error: no clock edge after CS rose"
  quit 1
end
let tstop = tstart + 200e-9
meas tran iavg avg vvdd#branch from=$&tstart to=$&tstop
if iavg = 0
  echo "error: supply current not measured"
  quit 1
end

* CS must be high at all 20 rising edges
let tlast = tstart + 190e-9
let cslow = -1
meas tran cslow min v(cs) from=$&tstart to=$&tlast
if cslow < half
  echo "error: CS not measured, or it fell before the last of the 20 access cycles"
  quit 1
end

* the host must have finished its sequence without a bit error
let done_end = -1
meas tran done_end find v(done) at=279n
if done_end < 0.7*vdd_cs
  echo "error: done not high at the end, the host did not finish"
  quit 1
end
foreach pin err0 err1 err2 err3 err4 err5 err6 err7
  let err_end = -1
  meas tran err_end find v($pin) at=279n
  if err_end < -0.5 or err_end > 0.3*vdd_cs
    echo "error: $pin not low at the end, the host counted bit errors"
    quit 1
  end
end

let p_active_uW = -iavg*vdd_cs*1e6
let start_ns = tstart*1e9
echo "start_ns = $&start_ns"
echo "p_active_uW = $&p_active_uW"

* power of each block over the same cycles
foreach block header array timing decoder columns
  let iblock = 0
  meas tran iblock avg v.xmacro.vprobe_{$block}#branch from=$&tstart to=$&tstop
  if iblock = 0
    echo "error: current into the $block supply not measured"
    quit 1
  end
  let p_block = iblock*vdd_cs*1e6
  echo "p_{$block}_uW = $&p_block"
end

* energy of the write cycles and of the read cycles, which alternate from the
* first access on
let e_write = 0
let e_read = 0
let cycle = 0
let writing = 1
while cycle < 20
  let from = tstart + cycle*10e-9
  let to = from + 10e-9
  let icycle = 0
  meas tran icycle avg vvdd#branch from=$&from to=$&to
  if icycle = 0
    echo "error: supply current of cycle $&cycle not measured"
    quit 1
  end
  if writing = 1
    let e_write = e_write - icycle*vdd_cs*10e-9/10
  else
    let e_read = e_read - icycle*vdd_cs*10e-9/10
  end
  let writing = 1 - writing
  let cycle = cycle + 1
end
let e_write_pJ = e_write*1e12
let e_read_pJ = e_read*1e12
echo "e_write_pJ = $&e_write_pJ"
echo "e_read_pJ = $&e_read_pJ"
rusage time
.endc
.end
