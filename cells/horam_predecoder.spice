* Horam 2-to-4 predecoder
.subckt horam_predecoder A0 A1 EN Y0 Y1 Y2 Y3 VDDP VSS

* address complements
* minimum inverters, each drives four NAND3 gates
xa0bp a0b A0 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xa0bn a0b A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa1bp a1b A1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xa1bn a1b A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* word 0: not A1, not A0
* NAND3 with two nMOS stacks of 0.5 um, so that it pulls the output inverter's
* 4.8 um of gate and 7 fF of wire across the predecode lines down in about 0.15 ns
* at ss. After WLEN falls, the EN pMOS alone lifts the node to end the word
* line, so it has two fingers; the address pMOS stay minimum.
xn0p0 y0b EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=2
xn0p1 y0b a1b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn0p2 y0b a0b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn0n0a y0b EN s0aa VSS sg13_lv_nmos w=0.5u l=0.13u
xn0n1a s0aa a1b s0ba VSS sg13_lv_nmos w=0.5u l=0.13u
xn0n2a s0ba a0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn0n0b y0b EN s0ab VSS sg13_lv_nmos w=0.5u l=0.13u
xn0n1b s0ab a1b s0bb VSS sg13_lv_nmos w=0.5u l=0.13u
xn0n2b s0bb a0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* output inverter lifts its predecode line, about 25 fF as drawn with four row
* NAND2 gates, in about 0.12 ns at ss with four pMOS fingers of 1.05 um. The
* nMOS only clears the line after WLEN falls, so it is kept small to load the
* NAND3 less.
xy0p Y0 y0b VDDP VDDP sg13_lv_pmos w=4.2u l=0.13u ng=4
xy0n Y0 y0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2

* word 1: not A1, A0
xn1p0 y1b EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=2
xn1p1 y1b a1b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn1p2 y1b A0 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn1n0a y1b EN s1aa VSS sg13_lv_nmos w=0.5u l=0.13u
xn1n1a s1aa a1b s1ba VSS sg13_lv_nmos w=0.5u l=0.13u
xn1n2a s1ba A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn1n0b y1b EN s1ab VSS sg13_lv_nmos w=0.5u l=0.13u
xn1n1b s1ab a1b s1bb VSS sg13_lv_nmos w=0.5u l=0.13u
xn1n2b s1bb A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xy1p Y1 y1b VDDP VDDP sg13_lv_pmos w=4.2u l=0.13u ng=4
xy1n Y1 y1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2

* word 2: A1, not A0
xn2p0 y2b EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=2
xn2p1 y2b A1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn2p2 y2b a0b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn2n0a y2b EN s2aa VSS sg13_lv_nmos w=0.5u l=0.13u
xn2n1a s2aa A1 s2ba VSS sg13_lv_nmos w=0.5u l=0.13u
xn2n2a s2ba a0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn2n0b y2b EN s2ab VSS sg13_lv_nmos w=0.5u l=0.13u
xn2n1b s2ab A1 s2bb VSS sg13_lv_nmos w=0.5u l=0.13u
xn2n2b s2bb a0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xy2p Y2 y2b VDDP VDDP sg13_lv_pmos w=4.2u l=0.13u ng=4
xy2n Y2 y2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2

* word 3: A1, A0
xn3p0 y3b EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=2
xn3p1 y3b A1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn3p2 y3b A0 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xn3n0a y3b EN s3aa VSS sg13_lv_nmos w=0.5u l=0.13u
xn3n1a s3aa A1 s3ba VSS sg13_lv_nmos w=0.5u l=0.13u
xn3n2a s3ba A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn3n0b y3b EN s3ab VSS sg13_lv_nmos w=0.5u l=0.13u
xn3n1b s3ab A1 s3bb VSS sg13_lv_nmos w=0.5u l=0.13u
xn3n2b s3bb A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xy3p Y3 y3b VDDP VDDP sg13_lv_pmos w=4.2u l=0.13u ng=4
xy3n Y3 y3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
.ends
