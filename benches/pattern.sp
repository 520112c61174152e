Horam pattern
* The controller writes the checkerboard to all 16 words, powers the macro
* down for six cycles, wakes it, reads all 16, writes the inverse and reads
* all 16 again. Every cell starts at the inverse of what is first written.
* horam.pattern judges the saved waveforms.

.model horam_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/pattern.vvp"]
.include $ROOT/cells/horam.spice
.include $ROOT/benches/include/horam_harness.spice
.include $ROOT/benches/include/checkerboard_inverse.ic
.csparam vdd_cs={vdd}

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vvss vss 0 0

.control
save xmacro.xcol0.xcell0_q
save clk cs we pd a0 a1 a2 a3 done err0 err1 err2 err3 err4 err5 err6 err7
save xmacro.sae xmacro.wl0 xmacro.wl1 xmacro.wl2 xmacro.wl3 xmacro.wl4
save xmacro.wl5 xmacro.wl6 xmacro.wl7 xmacro.wl8 xmacro.wl9 xmacro.wl10
save xmacro.wl11 xmacro.wl12 xmacro.wl13 xmacro.wl14 xmacro.wl15
save xmacro.xcol0.bl xmacro.xcol0.blb xmacro.xcol1.bl xmacro.xcol1.blb
save xmacro.xcol2.bl xmacro.xcol2.blb xmacro.xcol3.bl xmacro.xcol3.blb
save xmacro.xcol4.bl xmacro.xcol4.blb xmacro.xcol5.bl xmacro.xcol5.blb
save xmacro.xcol6.bl xmacro.xcol6.blb xmacro.xcol7.bl xmacro.xcol7.blb
save xmacro.xcol8.bl xmacro.xcol8.blb xmacro.xcol9.bl xmacro.xcol9.blb
save xmacro.xcol10.bl xmacro.xcol10.blb xmacro.xcol11.bl xmacro.xcol11.blb
save xmacro.xcol12.bl xmacro.xcol12.blb xmacro.xcol13.bl xmacro.xcol13.blb
save xmacro.xcol14.bl xmacro.xcol14.blb xmacro.xcol15.bl xmacro.xcol15.blb
* keep the default truncation tolerance, which the host's XSPICE devices
* would otherwise lower to 1 for the whole circuit
set xtrtol=7
tran 200p 770n
write pattern.raw

* check that the stored words reached the extracted cells
let ic_q = -1
meas tran ic_q find v(xmacro.xcol0.xcell0_q) at=0
if abs(ic_q - vdd_cs) > 0.1
  echo "error: the initial state did not reach xmacro.xcol0.xcell0_q"
  quit 1
end
rusage time
.endc
.end
