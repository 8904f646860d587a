* ----------------------------------------------------------------------
* array.sp  eight bits of sixteen rows
* ----------------------------------------------------------------------

.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN
+ D7 D6 D5 D4 D3 D2 D1 D0 RST_N DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1
+ DOUT0 VDD VSS

XBIT0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D0 RST_N DOUT0
+     VDD VSS bit
XBIT1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D1 RST_N DOUT1
+     VDD VSS bit
XBIT2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D2 RST_N DOUT2
+     VDD VSS bit
XBIT3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D3 RST_N DOUT3
+     VDD VSS bit
XBIT4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D4 RST_N DOUT4
+     VDD VSS bit
XBIT5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D5 RST_N DOUT5
+     VDD VSS bit
XBIT6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D6 RST_N DOUT6
+     VDD VSS bit
XBIT7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+     WL15 PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D7 RST_N DOUT7
+     VDD VSS bit

.ends array
