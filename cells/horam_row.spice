* Horam word-line driver
.subckt horam_row PA PB WL PD VDDP VSS

* row select
* NAND2 sized to drive the 3.5 um driver gate in about 100 ps
xselp0 wlb PA VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xselp1 wlb PB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
* two nMOS stacks, because one pulled wlb down in about 0.13 ns at ss and the
* 0.6 um strip is as wide as the row pitch allows
xseln0a wlb PA mida VSS sg13_lv_nmos w=0.6u l=0.13u
xseln1a mida PB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xseln0b wlb PA midb VSS sg13_lv_nmos w=0.6u l=0.13u
xseln1b midb PB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* word-line driver
* 2.5 um pMOS lifts 60 fF of word line (32 hv gates and wire) past the hv
* access threshold in about 0.3 ns at ss, 1.08 V. Four fingers of 0.625 um,
* because 1.25 um fingers with their poly end caps and gate contacts do not
* fit the 1.75 um row pitch.
xdrvp WL wlb VDDP VDDP sg13_lv_pmos w=2.5u l=0.13u ng=4
xdrvn WL wlb VSS VSS sg13_lv_nmos w=1u l=0.13u

* power-down clamp
* Holds the word line low in power-down, while VDDP collapses and the
* driver floats. It holds against leakage only, and its gate loads PD in
* standby, so it is small.
xclamp WL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
