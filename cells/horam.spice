* Horam 16 x 16 macro
.subckt horam VDD VSS PD CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14
+ Q15

* supply and timing
xheader VDD VDDP PD VSS horam_header
xtiming CLK CS WE WLEN PRE_N SAE WPULSE VDDP VSS horam_timing
xdecoder A0 A1 A2 A3 WLEN PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDDP VSS horam_decoder

* control wires
* The drawn columns carry PRE_N, SAE, WPULSE and PD across all 16 columns,
* and their extraction gives that wire. What remains estimated is the stub
* from the timing block to column 0, about 15 um of Metal3 each.
cpre PRE_N VSS 2.5f
csae SAE VSS 2.5f
cwp WPULSE VSS 2.5f

* columns
xcol0 D0 Q0 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol1 D1 Q1 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol2 D2 Q2 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol3 D3 Q3 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol4 D4 Q4 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol5 D5 Q5 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol6 D6 Q6 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol7 D7 Q7 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol8 D8 Q8 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol9 D9 Q9 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol10 D10 Q10 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol11 D11 Q11 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol12 D12 Q12 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol13 D13 Q13 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol14 D14 Q14 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
xcol15 D15 Q15 PRE_N SAE WPULSE PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDP VSS horam_column
.ends
