* Horam write margin

* supply, word line and bit lines
vsupply vdd 0 {vdd}
vword word 0 {vdd}
rword word wl 1k
vblb_drive blb_drive 0 {vdd}
rblb blb_drive blb 1k
* ramp BL down slowly through the write driver's resistance; at 20 us the flip
* lags the ramp by well under 1 mV
vbl_drive bl_drive 0 pwl(0 {vdd} 0.1u {vdd} 20.1u 0)
rbl bl_drive bl 1k

xcell bl blb wl vdd 0 horam_bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
tran 1n 20.2u uic

* take BL where q and qb cross
meas tran bl_flip find v(bl) when v(xcell.q)=v(xcell.qb)

* a cell that never flips leaves bl_flip undefined, and the let below fails the run
let wm_mV = bl_flip * 1000
echo "wm_mV = $&wm_mV"
.endc

.end
