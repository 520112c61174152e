* Horam access timing
.subckt horam_timing CLK CS WE WLEN PRE_N SAE WPULSE VDDP VSS

* delay line
* Untrimmed long-channel inverters, 2:1 pMOS to keep the edges even. SAE
* takes d4. L 0.45 um is set on the drawn block, whose wiring slows each stage
* by about a third: the access bench then splits the bit lines by 189 to
* 218 mV at SAE at ss and sf, 1.08 V, the smallest split of any corner.
* A read's word line ends at d5, one stage after SAE, and a write's at d7, so
* that a write keeps a longer pulse for the cell to flip.
xd1p d1 CLK VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd1n d1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.45u
xd2p d2 d1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.45u
xd3p d3 d2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd3n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.45u
xd4p d4 d3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd4n d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.45u
xd5p d5 d4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd5n d5 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.45u
xd6p d6 d5 VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd6n d6 d5 VSS VSS sg13_lv_nmos w=0.15u l=0.45u
xd7p d7 d6 VDDP VDDP sg13_lv_pmos w=0.3u l=0.45u
xd7n d7 d6 VSS VSS sg13_lv_nmos w=0.15u l=0.45u

* access enable and precharge
* PRE_N is high only while CLK and CS are both high
* NAND2 of 1 um drives the 4 um PRE_N driver gate in an estimated 50 ps
xactp0 actb CLK VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xactp1 actb CS VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xactn0 actb CLK acts VSS sg13_lv_nmos w=1u l=0.13u
xactn1 acts CS VSS VSS sg13_lv_nmos w=1u l=0.13u
* 16 columns' precharge gates and drawn wire, about 70 fF
xprep PRE_N actb VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=4
xpren PRE_N actb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* word-line enable
* WLEN is CLK, CS and d7, and in a read also d5, a static pulse from CLK
* rising to the first of those taps to fall.
* The four-high nMOS stack of 1 um pulls as one 0.25 um device would, and the
* d5 and WE pMOS in series pull up as the other 0.5 um pMOS do.
xwlp0 wlenb CLK VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xwlp1 wlenb CS VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xwlp2 wlenb d7 VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xwlp3 wlenb d5 wlp VDDP sg13_lv_pmos w=1u l=0.13u
xwlp4 wlp WE VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xwln0 wlenb CLK wls0 VSS sg13_lv_nmos w=1u l=0.13u
xwln1 wls0 CS wls1 VSS sg13_lv_nmos w=1u l=0.13u
xwln2 wls1 d7 wls2 VSS sg13_lv_nmos w=1u l=0.13u
xwln3 wls2 d5 VSS VSS sg13_lv_nmos w=1u l=0.13u
xwln4 wls2 WE VSS VSS sg13_lv_nmos w=1u l=0.13u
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
* so the d4 tap alone sets the sense time
xsap0 saeb CLK VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xsap1 saeb rd VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xsap2 saeb d4 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xsan0 saeb CLK sas0 VSS sg13_lv_nmos w=1.5u l=0.13u
xsan1 sas0 rd sas1 VSS sg13_lv_nmos w=1.5u l=0.13u
xsan2 sas1 d4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* 16 sense amplifiers (tail, isolation, output latch) and drawn wire, about
* 275 fF (17 fF a column in its extraction at ss, 1.08 V, 0 C)
xsaep SAE saeb VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=4
xsaen SAE saeb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* write pulse
* NAND2 of 0.6 um drives the 3 um WPULSE driver gate in an estimated 60 ps
xwpp0 wpb WLEN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xwpp1 wpb WE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xwpn0 wpb WLEN wps VSS sg13_lv_nmos w=0.6u l=0.13u
xwpn1 wps WE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* 32 write-driver gates and drawn wire, about 75 fF
xwpulp WPULSE wpb VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2
xwpuln WPULSE wpb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
.ends
