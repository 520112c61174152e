* Horam half-stacked bitcell
.subckt horam_bitcell BL BLB WL VDD VSS

* q side
* weakest legal hv pull-up: loses the write fight at sf, 0 C
xpu_q q qb VDD VDD sg13_hv_pmos w=0.15u l=0.40u
* stack of two lv nMOS, narrow: its gate current counts in standby
xpd_q_top q qb mq VSS sg13_lv_nmos w=0.2u l=0.13u
xpd_q_bot mq qb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* hv access, 0.45 um: sets write margin at sf, 0 C against the pull-up
xpg_q BL WL q VSS sg13_hv_nmos w=0.45u l=0.45u

* qb side
* weakest legal hv pull-up: loses the write fight at sf, 0 C
xpu_qb qb q VDD VDD sg13_hv_pmos w=0.15u l=0.40u
* stack of two lv nMOS, narrow: its gate current counts in standby
xpd_qb_top qb q mqb VSS sg13_lv_nmos w=0.2u l=0.13u
xpd_qb_bot mqb q VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* hv access, 0.45 um: sets write margin at sf, 0 C against the pull-up
xpg_qb BLB WL qb VSS sg13_hv_nmos w=0.45u l=0.45u

.ends horam_bitcell
