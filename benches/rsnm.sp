* Horam read static noise margin

* supply, word line and precharge level
vsupply vdd 0 {vdd}
vword word 0 {vdd}
rword word wl 1k
vprecharge precharge 0 {vdd}
* hold both bit lines at the precharge level through 500 ohms, about a precharge pMOS;
* the droop at read current stays within a few mV of the clamped-bit-line worst case
rbl precharge bl 500
rblb precharge blb 500

xcell bl blb wl vdd 0 horam_bitcell

* force one storage node at a time: 1 ohm forces it, 1 Tohm releases it
vforce_q force_q 0 0
rforce_q force_q xcell.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* read the supply for the sweep range
op
let top = v(vdd)
set top = $&top

* sweep q, read qb
dc vforce_q 0 $top 2m
wrdata rsnm_force_q.dat v(xcell.q) v(xcell.qb)

* swap the forcing resistors, keeping the same mismatch draw
alter rforce_q r=1e12
alter rforce_qb r=1
dc vforce_qb 0 $top 2m
wrdata rsnm_force_qb.dat v(xcell.q) v(xcell.qb)
.endc

.end
