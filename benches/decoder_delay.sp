Horam decoder word-line delay
* Two reads, word 12 then word 3, with the address changed while WLEN is low.
* Neither word's two predecode lines are neighbours, so each rising line
* couples only into lines that hold still.
* t_wl is the slower of the two delays from WLEN at the decoder's pin (50%)
* to the selected word line (50%), t_wl_fall the same for the end of the first
* read. The word lines are loaded by 16 columns with every row's cells and
* wire. wl_high is the largest number of word lines above VDD/2 at one time.

* every level that a configuration may leave out of its library
.include $ROOT/cells/horam_predecoder.spice
.include $ROOT/cells/horam_row.spice
* kit standard cells, found on the kit's source path
.include sg13g2_stdcell.spice
.csparam vdd_cs={vdd}

* supplies; VDDP ideal, the header is not part of this block
vvdd vdd 0 {vdd}
vvss vss 0 0

* WLEN and the address through kit buffers, the address set up 1 ns ahead
vwlen wlensrc 0 pulse(0 {vdd} 2n 100p 100p 1.9n 5n)
va0 a0src 0 pwl(0 0 5.9n 0 6n {vdd})
va1 a1src 0 pwl(0 0 5.9n 0 6n {vdd})
va2 a2src 0 pwl(0 {vdd} 5.9n {vdd} 6n 0)
va3 a3src 0 pwl(0 {vdd} 5.9n {vdd} 6n 0)
xbwlen wlen wlensrc vdd vss sg13g2_buf_4
xba0 a0 a0src vdd vss sg13g2_buf_2
xba1 a1 a1src vdd vss sg13g2_buf_2
xba2 a2 a2src vdd vss sg13g2_buf_2
xba3 a3 a3src vdd vss sg13g2_buf_2

* decoder
xdec a0 a1 a2 a3 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vdd vss horam_decoder

* word-line load: 16 columns, precharge on, sense amplifier and write driver idle
xcol0 0 q0 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol1 0 q1 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol2 0 q2 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol3 0 q3 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol4 0 q4 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol5 0 q5 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol6 0 q6 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol7 0 q7 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol8 0 q8 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol9 0 q9 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol10 0 q10 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol11 0 q11 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol12 0 q12 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol13 0 q13 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol14 0 q14 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column
xcol15 0 q15 0 0 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vss horam_column

.control
save wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 10p 10n

* delay of each read, WLEN at the pin to the selected word line
let half = 0.5*vdd_cs
let ten = -1
let tw12 = -1
let ten2 = -1
let tw3 = -1
meas tran ten when v(wlen)=$&half rise=1
meas tran tw12 when v(wl12)=$&half rise=1
meas tran ten2 when v(wlen)=$&half rise=2
meas tran tw3 when v(wl3)=$&half rise=1
if ten < 0 or tw12 < 0 or ten2 < 0 or tw3 < 0
  echo "error: WLEN or a selected word line did not cross VDD/2"
  quit 1
end
if tw12 < ten or tw3 < ten2
  echo "error: a word line rose before WLEN"
  quit 1
end
let t_wl_ns = (tw12 - ten)*1e9
if tw3 - ten2 > tw12 - ten
  let t_wl_ns = (tw3 - ten2)*1e9
end

* end of the first read, WLEN falling to the word line falling
let tenf = -1
let tw12f = -1
meas tran tenf when v(wlen)=$&half fall=1
meas tran tw12f when v(wl12)=$&half fall=1
if tenf < 0 or tw12f < tenf
  echo "error: the word line did not fall after WLEN"
  quit 1
end
let t_wl_fall_ns = (tw12f - tenf)*1e9

* word lines above VDD/2 at one time
let count = (v(wl0) gt half) + (v(wl1) gt half) + (v(wl2) gt half) + (v(wl3) gt half)
let count = count + (v(wl4) gt half) + (v(wl5) gt half) + (v(wl6) gt half) + (v(wl7) gt half)
let count = count + (v(wl8) gt half) + (v(wl9) gt half) + (v(wl10) gt half) + (v(wl11) gt half)
let count = count + (v(wl12) gt half) + (v(wl13) gt half) + (v(wl14) gt half) + (v(wl15) gt half)
let wl_high = vecmax(count)

echo "t_wl_ns = $&t_wl_ns"
echo "wl_high = $&wl_high"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
quit 0
.endc
.end
