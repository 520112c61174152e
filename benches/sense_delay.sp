Horam sense amplifier delay
* One sense amplifier between two bit lines that a 20 kOhm source resistance
* splits by 150 mV, about a cell's read current. Q must follow each read and
* ignore the full-swing write of the opposite value that follows it.

.include $ROOT/cells/horam_sense_amp.spice
.include sg13g2_stdcell.spice
.param split=0.15 tedge=0.1n
.csparam vhalf={vdd/2}

* supplies
vddp vddp 0 {vdd}
vss vss 0 0
vpd pd 0 0

* bit lines
* Reads at 4, 14, 24, 34 and 44 ns give 0, 1, 1, 0, 0. A full-swing write of
* the opposite value follows each read while SAE is low, and Q must ignore it.
vbl blsrc 0 pwl(0n {vdd} 2n {vdd} 3n {vdd-split} 6.5n {vdd-split} 6.6n {vdd}
+ 18n {vdd} 18.1n 0 19n 0 19.1n {vdd} 28n {vdd} 28.1n 0 29n 0 29.1n {vdd}
+ 32n {vdd} 33n {vdd-split} 36.5n {vdd-split} 36.6n {vdd}
+ 42n {vdd} 43n {vdd-split} 46.5n {vdd-split} 46.6n {vdd})
vblb blbsrc 0 pwl(0n {vdd} 8n {vdd} 8.1n 0 9n 0 9.1n {vdd}
+ 12n {vdd} 13n {vdd-split} 16.5n {vdd-split} 16.6n {vdd}
+ 22n {vdd} 23n {vdd-split} 26.5n {vdd-split} 26.6n {vdd}
+ 38n {vdd} 38.1n 0 39n 0 39.1n {vdd} 48n {vdd} 48.1n 0 49n 0 49.1n {vdd})
rbl blsrc bl 20k
rblb blbsrc blb 20k
cbl bl 0 25f
cblb blb 0 25f

* sense enable through a kit buffer, loaded for the other 15 columns
* 15 x (9.2 fF of drawn SAE wire a column, from the column's extraction, and
* about 7 fF of SAE gates), about 250 fF
vsae saesrc 0 pwl(0 0 4n 0 {4n+tedge} {vdd} 6n {vdd} {6n+tedge} 0
+ 14n 0 {14n+tedge} {vdd} 16n {vdd} {16n+tedge} 0
+ 24n 0 {24n+tedge} {vdd} 26n {vdd} {26n+tedge} 0
+ 34n 0 {34n+tedge} {vdd} 36n {vdd} {36n+tedge} 0
+ 44n 0 {44n+tedge} {vdd} 46n {vdd} {46n+tedge} 0)
rsae saesrc saein 1k
xsae sae saein vddp vss sg13g2_buf_4
csae sae 0 250f

* sense amplifier, Q into a kit buffer and wire
xsa bl blb sae q pd vddp vss horam_sense_amp
cq q 0 10f
xq qout q vddp vss sg13g2_buf_1
cqout qout 0 5f

.control
save v(sae) v(q)
tran 5p 51n

* measure both edges
let t_rise = -1
let t_fall = -1
let q_min = -1
let q_max = -1
meas tran t_rise trig v(sae) val=vhalf rise=2 targ v(q) val=vhalf td=14n rise=1
meas tran t_fall trig v(sae) val=vhalf rise=4 targ v(q) val=vhalf td=34n fall=1
meas tran q_min min v(q) from=16.5n to=31n
meas tran q_max max v(q) from=36.5n to=51n
if t_rise < 0 or t_fall < 0 or q_min < 0 or q_max < -0.5
  echo "error: Q did not follow the reads"
  quit 1
end

* report
let sense_rise_ns = t_rise*1e9
let sense_fall_ns = t_fall*1e9
let q_droop_mV = (2*vhalf - q_min)*1e3
let q_bump_mV = q_max*1e3
let sense_ns = sense_rise_ns
if sense_fall_ns > sense_ns
  let sense_ns = sense_fall_ns
end
echo "sense_ns = $&sense_ns"
echo "sense_rise_ns = $&sense_rise_ns"
echo "sense_fall_ns = $&sense_fall_ns"
echo "q_droop_mV = $&q_droop_mV"
echo "q_bump_mV = $&q_bump_mV"
.endc
.end
