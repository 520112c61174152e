* Horam column
.subckt horam_column D Q PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS

* cells
xcell0 BL BLB WL0 VDD VSS horam_bitcell
xcell1 BL BLB WL1 VDD VSS horam_bitcell
xcell2 BL BLB WL2 VDD VSS horam_bitcell
xcell3 BL BLB WL3 VDD VSS horam_bitcell
xcell4 BL BLB WL4 VDD VSS horam_bitcell
xcell5 BL BLB WL5 VDD VSS horam_bitcell
xcell6 BL BLB WL6 VDD VSS horam_bitcell
xcell7 BL BLB WL7 VDD VSS horam_bitcell
xcell8 BL BLB WL8 VDD VSS horam_bitcell
xcell9 BL BLB WL9 VDD VSS horam_bitcell
xcell10 BL BLB WL10 VDD VSS horam_bitcell
xcell11 BL BLB WL11 VDD VSS horam_bitcell
xcell12 BL BLB WL12 VDD VSS horam_bitcell
xcell13 BL BLB WL13 VDD VSS horam_bitcell
xcell14 BL BLB WL14 VDD VSS horam_bitcell
xcell15 BL BLB WL15 VDD VSS horam_bitcell

* column periphery
xpre BL BLB PRE_N VDDP horam_precharge
xwrite BL BLB D WPULSE VDDP VSS horam_write_driver
xsense BL BLB SAE Q PD VDDP VSS horam_sense_amp
.ends
