Horam model block: one cell in power-down
* The word line is clamped low and both bit lines sit at the level of the
* collapsed periphery, 0 V. Each stored state, supply and temperature is one
* point: a transient from the stored state by .ic, the mean VDD current over
* its second half, and the currents of every device at its last time point.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* pA currents need a current tolerance below the default 1 pA
.option abstol=1e-16
.param state=1

vvdd vdd 0 {vdd}
vbl bl 0 0
vblb blb 0 0
vwl wl 0 0
xcell bl blb wl vdd 0 horam_bitcell
.ic v(xcell.q)={state*vdd} v(xcell.qb)={(1-state)*vdd}

.control
save vvdd#branch v(xcell.q) v(xcell.qb)
foreach state 1 0
  foreach celsius $MODEL_TEMPERATURES
    foreach supply $MODEL_SUPPLIES
      alterparam state=$state
      alterparam vdd=$supply
      reset
      option temp=$celsius
      tran 1n 200n

      * supply current in both quarters of the second half
      let current = -vvdd#branch
      let early = 0
      let late = 0
      let q_end = -1
      let qb_end = -1
      meas tran early avg current from=100n to=150n
      meas tran late avg current from=150n to=200n
      meas tran q_end find v(xcell.q) at=200n
      meas tran qb_end find v(xcell.qb) at=200n
      echo "model_point state=$state temp=$celsius supply=$supply early=$&early late=$&late q=$&q_end qb=$&qb_end"

      * device currents at the last time point
      foreach dev n.xcell.xpu_q.nsg13_hv_pmos n.xcell.xpu_qb.nsg13_hv_pmos n.xcell.xpd_q_top.nsg13_lv_nmos n.xcell.xpd_q_bot.nsg13_lv_nmos n.xcell.xpd_qb_top.nsg13_lv_nmos n.xcell.xpd_qb_bot.nsg13_lv_nmos n.xcell.xpg_q.nsg13_hv_nmos n.xcell.xpg_qb.nsg13_hv_nmos
        let ids = @{$dev}[ids]
        let ige = @{$dev}[ige]
        let ijd = @{$dev}[ijd]
        let ijs = @{$dev}[ijs]
        let igidl = @{$dev}[igidl]
        let igisl = @{$dev}[igisl]
        echo "model_device state=$state temp=$celsius supply=$supply name=$dev ids=$&ids ige=$&ige ijd=$&ijd ijs=$&ijs igidl=$&igidl igisl=$&igisl"
      end
    end
  end
end
rusage time
.endc
.end
