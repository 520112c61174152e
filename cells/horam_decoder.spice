* Horam row decoder
.subckt horam_decoder A0 A1 A2 A3 WLEN PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8
+ WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* predecoders
xlow A0 A1 WLEN p0 p1 p2 p3 VDDP VSS horam_predecoder
xhigh A2 A3 WLEN r0 r1 r2 r3 VDDP VSS horam_predecoder

* rows
xrow0 p0 r0 WL0 PD VDDP VSS horam_row
xrow1 p1 r0 WL1 PD VDDP VSS horam_row
xrow2 p2 r0 WL2 PD VDDP VSS horam_row
xrow3 p3 r0 WL3 PD VDDP VSS horam_row
xrow4 p0 r1 WL4 PD VDDP VSS horam_row
xrow5 p1 r1 WL5 PD VDDP VSS horam_row
xrow6 p2 r1 WL6 PD VDDP VSS horam_row
xrow7 p3 r1 WL7 PD VDDP VSS horam_row
xrow8 p0 r2 WL8 PD VDDP VSS horam_row
xrow9 p1 r2 WL9 PD VDDP VSS horam_row
xrow10 p2 r2 WL10 PD VDDP VSS horam_row
xrow11 p3 r2 WL11 PD VDDP VSS horam_row
xrow12 p0 r3 WL12 PD VDDP VSS horam_row
xrow13 p1 r3 WL13 PD VDDP VSS horam_row
xrow14 p2 r3 WL14 PD VDDP VSS horam_row
xrow15 p3 r3 WL15 PD VDDP VSS horam_row
.ends
