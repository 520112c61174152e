Horam model block: periphery on the collapsed VDDP
* One column's periphery (precharge, write driver and sense amplifier) and
* the decoder with the timing, each fed from its own VDDP source at 1 mV, the
* level that the header's off-current holds in power-down. Their timing
* inputs and the D, CLK, CS, WE and A pins are low and PD is high, as in
* power-down; the bit lines float. Each supply and temperature is one point:
* the mean of each source's current over the second half of a transient.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* pA currents need a current tolerance below the default 1 pA
.option abstol=1e-16
.param vddp=1m

* supplies, PD and low inputs
vslice vddp_slice 0 {vddp}
vcontrol vddp_control 0 {vddp}
vpd_slice pd_slice 0 {vdd}
vpd_control pd_control 0 {vdd}
vlow low 0 0

* one column's periphery
xpre bl blb low vddp_slice horam_precharge
xwrite bl blb low low vddp_slice 0 horam_write_driver
xsense bl blb low q pd_slice vddp_slice 0 horam_sense_amp

* decoder and timing
xdecoder low low low low wlen pd_control wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp_control 0 horam_decoder
xtiming low low low wlen pre_n sae wpulse vddp_control 0 horam_timing

.control
save vslice#branch vcontrol#branch vpd_slice#branch vpd_control#branch
foreach celsius $MODEL_TEMPERATURES
  foreach supply $MODEL_SUPPLIES
    alterparam vdd=$supply
    reset
    option temp=$celsius
    tran 1n 200n

    * source currents in both quarters of the second half
    foreach source vslice vcontrol vpd_slice vpd_control
      let current = -{$source}#branch
      let early = 0
      let late = 0
      meas tran early avg current from=100n to=150n
      meas tran late avg current from=150n to=200n
      echo "model_point temp=$celsius supply=$supply source=$source early=$&early late=$&late"
    end
  end
end
rusage time
.endc
.end
