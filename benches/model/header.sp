Horam model block: header off
* PD holds the header off and VDDP sits at 0 V, the collapsed periphery
* (the macro's VDDP settles near 1 mV, far below the thermal voltage). Each
* supply and temperature is one point: a transient, the mean VDD current over
* its second half, and the switch's currents at its last time point.
.include $SIGNOFF_HEADER
* The switch's currents are read by device name, so the block run takes the
* header's schematic, renamed by the bench. The extraction splits the switch
* into 40 fingers.
.include $HEADER_SCHEMATIC
* pA currents need a current tolerance below the default 1 pA
.option abstol=1e-16

vvdd vdd 0 {vdd}
vpd pd 0 {vdd}
vvddp vddp 0 0
xheader vdd vddp pd 0 horam_header_schematic

.control
save vvdd#branch
foreach celsius $MODEL_TEMPERATURES
  foreach supply $MODEL_SUPPLIES
    alterparam vdd=$supply
    reset
    option temp=$celsius
    tran 1n 200n

    * supply current in both quarters of the second half
    let current = -vvdd#branch
    let early = 0
    let late = 0
    meas tran early avg current from=100n to=150n
    meas tran late avg current from=150n to=200n
    echo "model_point temp=$celsius supply=$supply early=$&early late=$&late"

    * switch currents at the last time point
    let ids = @n.xheader.xsw.nsg13_hv_pmos[ids]
    let ige = @n.xheader.xsw.nsg13_hv_pmos[ige]
    let ijd = @n.xheader.xsw.nsg13_hv_pmos[ijd]
    let ijs = @n.xheader.xsw.nsg13_hv_pmos[ijs]
    let igidl = @n.xheader.xsw.nsg13_hv_pmos[igidl]
    let igisl = @n.xheader.xsw.nsg13_hv_pmos[igisl]
    echo "model_device temp=$celsius supply=$supply name=n.xheader.xsw.nsg13_hv_pmos ids=$&ids ige=$&ige ijd=$&ijd ijs=$&ijs igidl=$&igidl igisl=$&igisl"
  end
end
rusage time
.endc
.end
