Horam timing block, WLEN end against CLK falling
* A read (cycle at 15 ns) and a write (cycle at 25 ns) through the timing block
* alone, driven as the access bench drives the macro. wlen_margin_ns is the
* smaller of the two times from WLEN falling to CLK falling, both at VDD/2.
* VDDP is the ideal supply; the header's drop is judged by its own row.

* every level that the configuration leaves out of its library
.include $ROOT/cells/horam_predecoder.spice
* kit standard cells, found on the kit's source path
.include sg13g2_stdcell.spice
.csparam vdd_cs={vdd}

* supply
vvdd vdd 0 {vdd}

* bench clock through its source impedance and a kit driver
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xbclk clk clkin vdd 0 sg13g2_buf_8

* controls, driven from the falling edge through kit buffers
vcs cssrc 0 pwl(0 0 9.9n 0 10n {vdd})
vwe wesrc 0 pwl(0 0 19.9n 0 20n {vdd})
xbcs cs cssrc vdd 0 sg13g2_buf_2
xbwe we wesrc vdd 0 sg13g2_buf_2

* timing block
xtiming clk cs we wlen pre_n sae wpulse vdd 0 horam_timing

* output loads
* SAE, PRE_N and WPULSE: the charge that each line takes into one extracted
* column at ss, 1.08 V, 0 C (17.2, 4.3 and 4.6 fF), times 16 columns, and the
* top's 2.5 fF stub to column 0 (cells/horam.spice)
csae sae 0 277f
cpre pre_n 0 71f
cwp wpulse 0 76f
* WLEN: the eight NAND3 inputs of both predecoders (schematic), one word
* selected, and an estimated 2 fF for the wire into them
xlow 0 0 wlen p0 p1 p2 p3 vdd 0 horam_predecoder
xhigh 0 0 wlen r0 r1 r2 r3 vdd 0 horam_predecoder
cwlen wlen 0 2f

.control
save clk wlen sae wpulse pre_n
tran 20p 32n

let half = 0.5*vdd_cs

* read cycle, then write cycle
let trise_r = -1
let tfall_r = -1
let tw_r = -1
let tsae = -1
meas tran trise_r when v(clk)=$&half rise=1 td=14n
meas tran tfall_r when v(clk)=$&half fall=1 td=14n
meas tran tw_r when v(wlen)=$&half fall=1 td=14n
meas tran tsae when v(sae)=$&half rise=1 td=14n
if trise_r < 0 or tfall_r < 0 or tw_r < 0 or tsae < 0
  echo "error: a read edge is missing (CLK, WLEN or SAE)"
  quit 1
end
let tfall_w = -1
let tw_w = -1
let twp = -1
meas tran tfall_w when v(clk)=$&half fall=1 td=24n
meas tran tw_w when v(wlen)=$&half fall=1 td=24n
meas tran twp when v(wpulse)=$&half rise=1 td=24n
if tfall_w < 0 or tw_w < 0 or twp < 0
  echo "error: a write edge is missing (CLK, WLEN or WPULSE)"
  quit 1
end

* no write pulse in the read, no sense in the write
let wp_read = 1
let sae_write = 1
meas tran wp_read max v(wpulse) from=14n to=20n
meas tran sae_write max v(sae) from=24n to=30n
if wp_read > 0.1*vdd_cs or sae_write > 0.1*vdd_cs
  echo "error: WPULSE rose in the read or SAE in the write"
  quit 1
end

let read_ns = 1e9*(tfall_r - tw_r)
let write_ns = 1e9*(tfall_w - tw_w)
let wlen_margin_ns = read_ns
if write_ns < read_ns
  let wlen_margin_ns = write_ns
end
let sae_ns = 1e9*(tsae - trise_r)
echo "clk_to_sae_ns = $&sae_ns"
echo "read_wlen_margin_ns = $&read_ns"
echo "write_wlen_margin_ns = $&write_ns"
echo "wlen_margin_ns = $&wlen_margin_ns"
.endc
.end
