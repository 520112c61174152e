* Horam hold static noise margin

* supply, word line and bit lines in power-down
* The word line is clamped low and the bit lines sit at the collapsed
* periphery's 0 V, so the access devices leak from the high node.
vsupply vdd 0 {vdd}
vword wl 0 0
vbl bl 0 0
vblb blb 0 0

xcell bl blb wl vdd 0 horam_bitcell

* force one storage node at a time: 1 ohm forces it, 1 Tohm releases it
vforce_q force_q 0 0
rforce_q force_q xcell.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* read the supply for the sweep range, 500 steps at any supply
op
let top = v(vdd)
let step = top/500
set top = $&top
set step = $&step

* sweep q, read qb
dc vforce_q 0 $top $step
wrdata hsnm_force_q.dat v(xcell.q) v(xcell.qb)

* swap the forcing resistors, keeping the same mismatch draw
alter rforce_q r=1e12
alter rforce_qb r=1
dc vforce_qb 0 $top $step
wrdata hsnm_force_qb.dat v(xcell.q) v(xcell.qb)
.endc

.end
