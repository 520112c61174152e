* Horam 2-to-4 predecoder
.subckt horam_predecoder A0 A1 EN Y0 Y1 Y2 Y3 VDDP VSS

* address complements
* minimum inverters, each drives two NAND3 inputs
xa0bp a0b A0 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xa0bn a0b A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa1bp a1b A1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xa1bn a1b A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* word 0: not A1, not A0
* NAND3 nMOS stack three times the inverter width to match its pull-down
xn0p0 y0b EN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn0p1 y0b a1b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn0p2 y0b a0b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn0n0 y0b EN s0a VSS sg13_lv_nmos w=0.45u l=0.13u
xn0n1 s0a a1b s0b VSS sg13_lv_nmos w=0.45u l=0.13u
xn0n2 s0b a0b VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* output inverter drives four row NAND2 gates and the predecode wire, about 20 fF
xy0p Y0 y0b VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xy0n Y0 y0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* word 1: not A1, A0
xn1p0 y1b EN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn1p1 y1b a1b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn1p2 y1b A0 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn1n0 y1b EN s1a VSS sg13_lv_nmos w=0.45u l=0.13u
xn1n1 s1a a1b s1b VSS sg13_lv_nmos w=0.45u l=0.13u
xn1n2 s1b A0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xy1p Y1 y1b VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xy1n Y1 y1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* word 2: A1, not A0
xn2p0 y2b EN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn2p1 y2b A1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn2p2 y2b a0b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn2n0 y2b EN s2a VSS sg13_lv_nmos w=0.45u l=0.13u
xn2n1 s2a A1 s2b VSS sg13_lv_nmos w=0.45u l=0.13u
xn2n2 s2b a0b VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xy2p Y2 y2b VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xy2n Y2 y2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* word 3: A1, A0
xn3p0 y3b EN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn3p1 y3b A1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn3p2 y3b A0 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn3n0 y3b EN s3a VSS sg13_lv_nmos w=0.45u l=0.13u
xn3n1 s3a A1 s3b VSS sg13_lv_nmos w=0.45u l=0.13u
xn3n2 s3b A0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xy3p Y3 y3b VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xy3n Y3 y3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
