* Horam periphery header
.subckt horam_header VDD VDDP PD VSS

* header switch
* 200 um of thick oxide keeps the off leakage near 3 nA at ff, 85 C and
* still gives about 1.2 mA at ss, 1.08 V for the precharge burst
xsw VDDP PD VDD VDD sg13_hv_pmos w=200u l=0.45u ng=40

* decoupling on VDDP
* thin oxide is fine here because VDDP collapses in power-down, so the
* gate current costs nothing in standby. About 1.5 pF, well inside the 6 pF
* that the wake ramp allows
xdecap0 VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2
xdecap1 VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2
.ends
