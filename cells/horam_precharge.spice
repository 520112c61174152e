* Horam bit-line precharge
.subckt horam_precharge BL BLB PRE_N VDDP

* precharge
* 0.8 um restores 25 fF of bit line from VSS to 0.95 VDDP in about 0.6 ns
* at ss, 1.08 V, well inside the 2 ns that the low clock phase allows
xpbl BL PRE_N VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
xpblb BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u

* equaliser
* removes the last few mV of split that the two pull-ups leave
xpeq BL PRE_N BLB VDDP sg13_lv_pmos w=0.4u l=0.13u
.ends
