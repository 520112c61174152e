Horam active power with every bit changing
* The controller wakes the macro, then writes each word with the inverse of
* the checkerboard word that it holds and reads it back in the next cycle,
* for words 0 to 7. From the second write on, every write moves all 16 D
* pins and flips 16 cells, and every read moves all 16 Q pins. p_flip is the
* mean power into the macro's VDD over those 14 whole cycles. The macro is
* extracted in one piece, so its nets carry the flat names of that netlist.

.model horam_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/flip.vvp"]
.include $ROOT/cells/horam.spice
.include $ROOT/benches/include/horam_harness.spice
.include $ROOT/build/benches/checkerboard_flat.ic
.csparam vdd_cs={vdd}

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vvss vss 0 0

.control
save xmacro.xcol0_xcell1_q
save clk cs done err0 err1 err2 err3 err4 err5 err6 err7 vvdd#branch
* keep the default truncation tolerance, which the host's XSPICE devices
* would otherwise lower to 1 for the whole circuit
set xtrtol=7
tran 200p 230n

* check that the stored words reached the extracted cells
let ic_q = -1
meas tran ic_q find v(xmacro.xcol0_xcell1_q) at=0
if abs(ic_q - vdd_cs) > 0.1
  echo "error: the initial state did not reach xmacro.xcol0_xcell1_q"
  quit 1
end

* 14 whole cycles from the second write on
let half = 0.5*vdd_cs
let tcs = -1
let tfirst = -1
meas tran tcs when v(cs)=$&half rise=1
if tcs < 0
  echo "error: CS never rose"
  quit 1
end
meas tran tfirst when v(clk)=$&half rise=1 td=$&tcs
if tfirst < 0
  echo "error: no clock edge after CS rose"
  quit 1
end
let tstart = tfirst + 20e-9

* CS must be high at every access edge
let tlast = tstart + 130e-9
let cslow = -1
meas tran cslow min v(cs) from=$&tfirst to=$&tlast
if cslow < half
  echo "error: CS not measured, or it fell before the last of the 16 access cycles"
  quit 1
end

* the host must have finished its sequence without a bit error
let done_end = -1
meas tran done_end find v(done) at=229n
if done_end < 0.7*vdd_cs
  echo "error: done not high at the end, the host did not finish"
  quit 1
end
foreach pin err0 err1 err2 err3 err4 err5 err6 err7
  let err_end = -1
  meas tran err_end find v($pin) at=229n
  if err_end < -0.5 or err_end > 0.3*vdd_cs
    echo "error: $pin not low at the end, the host counted bit errors"
    quit 1
  end
end

* mean power, and the energy of the write and of the read cycles
let e_write = 0
let e_read = 0
let cycle = 0
let writing = 1
while cycle < 14
  let from = tstart + cycle*10e-9
  let to = from + 10e-9
  let icycle = 0
  meas tran icycle avg vvdd#branch from=$&from to=$&to
  if icycle = 0
    echo "error: supply current of cycle $&cycle not measured"
    quit 1
  end
  if writing = 1
    let e_write = e_write - icycle*vdd_cs*10e-9/7
  else
    let e_read = e_read - icycle*vdd_cs*10e-9/7
  end
  let writing = 1 - writing
  let cycle = cycle + 1
end
let p_flip_uW = (e_write + e_read)/20e-9*1e6
let e_write_pJ = e_write*1e12
let e_read_pJ = e_read*1e12
let start_ns = tstart*1e9
echo "start_ns = $&start_ns"
echo "p_flip_uW = $&p_flip_uW"
echo "e_write_pJ = $&e_write_pJ"
echo "e_read_pJ = $&e_read_pJ"
rusage time
.endc
.end
