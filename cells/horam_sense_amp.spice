* Horam sense amplifier

.subckt horam_sense_amp BL BLB SAE Q PD VDDP VSS

* bit-line isolation
xpi1 sl SAE BL VDDP sg13_lv_pmos w=1u l=0.13u
xpi2 slb SAE BLB VDDP sg13_lv_pmos w=1u l=0.13u

* cross-coupled latch
xpl1 sl slb VDDP VDDP sg13_lv_pmos w=0.6u l=0.2u
xpl2 slb sl VDDP VDDP sg13_lv_pmos w=0.6u l=0.2u
xnl1 sl slb tail VSS sg13_lv_nmos w=2u l=0.2u
xnl2 slb sl tail VSS sg13_lv_nmos w=2u l=0.2u
xnt tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u

* latch-node inverters
xps1 reset sl VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xns1 reset sl VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xps2 set slb VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xns2 set slb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* gated set
xpg1 set_n set VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
xpg2 set_n SAE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
xng1 set_n set gm VSS sg13_lv_nmos w=0.6u l=0.13u
xng2 gm SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* output drivers
xpo Q set_n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xno1 Q reset om VSS sg13_lv_nmos w=1.2u l=0.13u
xno2 om SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* output keeper
xpk1 qk Q VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xnk1 qk Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpk2 Q qk VDDP VDDP sg13_lv_pmos w=0.15u l=0.4u
xnk2 Q qk VSS VSS sg13_lv_nmos w=0.15u l=0.4u

* power-down clamp
xnc Q PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends
