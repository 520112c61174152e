* Horam write driver
.subckt horam_write_driver BL BLB D WPULSE VDDP VSS

* data complement
* twice the minimum width, pMOS twice the nMOS for even edges, into one
* 1.5 um stack gate
xdbp db D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xdbn db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* D low pulls BL
* 1.5 um a device: the two-high stack takes 25 fF of bit line and the
* cell's pull-up below 0.1 V in about 0.25 ns at ss, 1.08 V
xnbl0 BL WPULSE sbl VSS sg13_lv_nmos w=1.5u l=0.13u
xnbl1 sbl db VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* D high pulls BLB
xnblb0 BLB WPULSE sblb VSS sg13_lv_nmos w=1.5u l=0.13u
xnblb1 sblb D VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends
