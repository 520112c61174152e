* Horam word-line driver
.subckt horam_row PA PB WL PD VDDP VSS

* row select
* NAND2 sized to drive the 3.5 um driver gate in about 100 ps
xselp0 wlb PA VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xselp1 wlb PB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xseln0 wlb PA mid VSS sg13_lv_nmos w=0.6u l=0.13u
xseln1 mid PB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* word-line driver
* 2.5 um pMOS lifts 60 fF of word line (32 hv gates and wire) past the hv
* access threshold in about 0.3 ns at ss, 1.08 V
xdrvp WL wlb VDDP VDDP sg13_lv_pmos w=2.5u l=0.13u ng=2
xdrvn WL wlb VSS VSS sg13_lv_nmos w=1u l=0.13u

* power-down clamp
* holds the word line low while VDDP is collapsed; sized to sink the
* driver's and the access devices' coupling during the wake ramp
xclamp WL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
