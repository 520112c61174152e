* Horam sense amplifier

.subckt horam_sense_amp BL BLB SAE Q PD VDDP VSS

* bit-line isolation
* 1 um, so the latch nodes follow the bit lines while SAE is low; their
* drains count in the 25 fF bit-line budget
xpi1 sl SAE BL VDDP sg13_lv_pmos w=1u l=0.13u
xpi2 slb SAE BLB VDDP sg13_lv_pmos w=1u l=0.13u

* cross-coupled latch
* The nMOS pair decides: 2 um at L 0.2 um holds the offset sigma under the
* 15 mV budget (10.3 to 11.5 mV in the sa_offset sign-off run). The pMOS pair
* is weaker, 0.6 um at the same L, and only restores the high side
xpl1 sl slb VDDP VDDP sg13_lv_pmos w=0.6u l=0.2u
xpl2 slb sl VDDP VDDP sg13_lv_pmos w=0.6u l=0.2u
xnl1 sl slb tail VSS sg13_lv_nmos w=2u l=0.2u
xnl2 slb sl tail VSS sg13_lv_nmos w=2u l=0.2u
* tail as wide as one latch device, so it does not slow the regeneration
xnt tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u

* latch-node inverters
* Equal 0.3 um devices put the threshold near 0.6 V, below where the common
* droop of both latch nodes during development takes them. A write leaves the
* low latch node near 0.45 V, the isolation pMOS's threshold, for the rest of
* the high phase, and the nMOS conducts there. At 0.6 um the two inverters
* took 23 fJ a column in each write at typical, at 0.3 um 14 fJ.
xps1 reset sl VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xns1 reset sl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xps2 set slb VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xns2 set slb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* gated set
* NAND2 of SAE and set, sized to drive the 1.2 um output pMOS gate
xpg1 set_n set VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
xpg2 set_n SAE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
xng1 set_n set gm VSS sg13_lv_nmos w=0.6u l=0.13u
xng2 gm SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* output drivers
* 1.2 um drives the Q pin, the controller's input buffer and about 10 fF of
* wire, within the 0.5 ns sense-and-output budget at ss
xpo Q set_n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xno1 Q reset om VSS sg13_lv_nmos w=1.2u l=0.13u
xno2 om SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* output keeper
* weak feedback at L 0.4 um, which the drivers overpower; it holds Q until the
* next read
xpk1 qk Q VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xnk1 qk Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpk2 Q qk VDDP VDDP sg13_lv_pmos w=0.15u l=0.4u
xnk2 Q qk VSS VSS sg13_lv_nmos w=0.15u l=0.4u

* power-down clamp
* thick oxide: on through power-down with its drain at 0 V, it adds no gate
* current to standby
xnc Q PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends
