* ----------------------------------------------------------------------
* bit.sp  one data bit: slice, neighbour column, output latch
* ----------------------------------------------------------------------

.include neighbour_column.sp

.subckt bit WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D RST_N DOUT
+ VDD VSS

XSLICE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+      WL14 WL15 BL0 BLB0 BL1 BLB1 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO
+      WR_EN D Q Q_N VDD VSS slice

XNEXT  BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+      WL13 WL14 WL15 PRE_N VDD VSS neighbour_column

XOUT   Q Q_N RST_N DOUT VDD VSS dout_latch

.ends bit
