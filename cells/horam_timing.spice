* Horam access timing
.subckt horam_timing CLK CS WE WLEN PRE_N SAE WPULSE VDDP VSS

* delay line
* untrimmed long-channel inverters, about 0.19 ns a stage at tt, 1.2 V.
* L 0.6 um gives the delay with few stages, and 2:1 pMOS keeps the edges even.
* The SAE tap (d8) was placed for at least 150 mV of bit-line split at ss,
* 1.08 V, 0 C. The pattern sign-off run gives 490 mV there, so SAE could move
* earlier. The word line ends at d9, one stage after SAE, so that it falls
* more than 1 ns before CLK at ss, 1.08 V, 85 C
xd1p d1 CLK VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd1n d1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd2p d2 d1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd3p d3 d2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd3n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd4p d4 d3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd4n d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd5p d5 d4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd5n d5 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd6p d6 d5 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd6n d6 d5 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd7p d7 d6 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd7n d7 d6 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd8p d8 d7 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd8n d8 d7 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
xd9p d9 d8 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u
xd9n d9 d8 VSS VSS sg13_lv_nmos w=0.15u l=0.6u

* access enable and precharge
* PRE_N is high only while CLK and CS are both high
* NAND2 of 1 um drives the 4 um PRE_N driver gate in an estimated 50 ps
xactp0 actb CLK VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xactp1 actb CS VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xactn0 actb CLK acts VSS sg13_lv_nmos w=1u l=0.13u
xactn1 acts CS VSS VSS sg13_lv_nmos w=1u l=0.13u
* 16 precharge gates and their wire, about 100 fF
xprep PRE_N actb VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=4
xpren PRE_N actb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* word-line enable
* a static pulse from CLK rising to the inverted d9 edge
* NAND3 with 0.75 um nMOS, so the three-high stack pulls as one 0.25 um
* device would, and 0.5 um pMOS, enough for the 1 um WLEN driver gate
xwlp0 wlenb CLK VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xwlp1 wlenb CS VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xwlp2 wlenb d9 VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xwln0 wlenb CLK wls0 VSS sg13_lv_nmos w=0.75u l=0.13u
xwln1 wls0 CS wls1 VSS sg13_lv_nmos w=0.75u l=0.13u
xwln2 wls1 d9 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
* eight predecoder NAND3 inputs and wire
xwlenp WLEN wlenb VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xwlenn WLEN wlenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* read enable
* minimum devices: rd loads only the three SAE NAND inputs and sets no edge,
* since WE is steady over the whole high phase
xwebp web WE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xwebn web WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrdp0 rdb CS VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xrdp1 rdb web VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xrdn0 rdb CS rds VSS sg13_lv_nmos w=0.3u l=0.13u
xrdn1 rds web VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrdip rd rdb VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xrdin rd rdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* sense enable
* SAE falls with CLK, so a read must resolve in the high phase
* NAND3 with 1.5 um nMOS fires the 4 um SAE driver gate in an estimated 60 ps,
* so the d8 tap alone sets the sense time
xsap0 saeb CLK VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xsap1 saeb rd VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xsap2 saeb d8 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xsan0 saeb CLK sas0 VSS sg13_lv_nmos w=1.5u l=0.13u
xsan1 sas0 rd sas1 VSS sg13_lv_nmos w=1.5u l=0.13u
xsan2 sas1 d8 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* 16 sense amplifiers (tail, isolation, output latch) and wire, about 100 fF
xsaep SAE saeb VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=4
xsaen SAE saeb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* write pulse
* NAND2 of 0.6 um drives the 3 um WPULSE driver gate in an estimated 60 ps
xwpp0 wpb WLEN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xwpp1 wpb WE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xwpn0 wpb WLEN wps VSS sg13_lv_nmos w=0.6u l=0.13u
xwpn1 wps WE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* 32 write-driver gates and wire, about 60 fF
xwpulp WPULSE wpb VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
xwpuln WPULSE wpb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
.ends
