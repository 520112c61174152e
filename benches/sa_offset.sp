* Horam sense amplifier input offset

.include ../cells/horam_sense_amp.spice
.include sg13g2_stdcell.spice
.param split=0 reach=0.15
.csparam vhalf={vdd/2}
.csparam reach={reach}

* supplies
vddp vddp 0 {vdd}
vss vss 0 0
vpd pd 0 0

* bit lines
* Both are precharged, then the one that reads low drops by the split.
* The 20 kOhm source resistance passes about a cell's read current at 150 mV.
vbl blsrc 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-(abs(split)-split)/2})
vblb blbsrc 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-(abs(split)+split)/2})
rbl blsrc bl 20k
rblb blbsrc blb 20k
cbl bl 0 25f
cblb blb 0 25f

* sense enable through a kit buffer, loaded for the other 15 columns
* 15 x (9.2 fF of drawn SAE wire a column, from the column's extraction, and
* about 7 fF of SAE gates), about 250 fF, as in the sense-delay bench
vsae saesrc 0 pwl(0 0 5n 0 5.1n {vdd})
rsae saesrc saein 1k
xsae sae saein vddp vss sg13g2_buf_4
csae sae 0 250f

* sense amplifier, Q into a kit buffer and wire
xsa bl blb sae q pd vddp vss horam_sense_amp
cq q 0 10f
xq qout q vddp vss sg13g2_buf_1
cqout qout 0 5f

.control
set num_threads=1
save v(q)

* check both ends of the search range
* A Q that settles a few mV below ground is a real result, so only the
* sentinel of a failed measure counts as "not measured".
* A 20 ps largest step moves each sample's offset by under 0.1 mV from a
* 5 ps one and the sigma by 0.2% (signoff sim sa_offset, typical), in less
* than half the time.
foreach end -1 1
  let trial = $end*reach
  alterparam split = $&trial
  reset
  tran 5p 7n 0 20p
  let qend = -1e3
  meas tran qend find v(q) at=6.9n
  if qend < -1
    echo "error: Q not measured"
    quit 1
  end
  if (qend > vhalf) ne ($end > 0)
    echo "error: the offset lies outside the search range"
    quit 1
  end
end

* bisect on the split, Q = 1 above the offset
let lo = -reach
let hi = reach
set low = $&lo
set high = $&hi
repeat 13
  let trial = ($low + $high)/2
  set split = $&trial
  alterparam split = $split
  reset
  tran 5p 7n 0 20p
  let qend = -1e3
  meas tran qend find v(q) at=6.9n
  if qend < -1
    echo "error: Q not measured"
    quit 1
  end
  if qend > vhalf
    set high = $split
  else
    set low = $split
  end
end

* report the signed split BL - BLB at which Q turns to 1
* The sign is kept because the sigma of the magnitude reads about 0.6 of the offset's own sigma.
let offset_mV = 500*($low + $high)
echo "sa_offset_mV = $&offset_mV"
.endc
.end
