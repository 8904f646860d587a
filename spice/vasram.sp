* ----------------------------------------------------------------------
* vasram.sp  32 x 8 SRAM macro
* ----------------------------------------------------------------------
* The including deck defines sequencer_model, the d_cosim model of the
* Verilator sequencer. supply is the running supply, for the bridges.

.subckt vasram CLK RST_N CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0
+ TRIM2 TRIM1 TRIM0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ VDD VDDS VSS supply=1.8

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------

XIO  CLK RST_N CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0
+    CLK_I RST_N_I CE_I WE_I A4_I A3_I A2_I A1_I A0_I D7_I D6_I D5_I D4_I
+    D3_I D2_I D1_I D0_I
+    PRE_N_S WL_EN_S RD_EN_S WR_EN_S AQ4_S AQ3_S AQ2_S AQ1_S AQ0_S DQ7_S
+    DQ6_S DQ5_S DQ4_S DQ3_S DQ2_S DQ1_S DQ0_S
+    PRE_N_Q WL_EN_Q RD_EN_Q WR_EN_Q AQ4 AQ3 AQ2 AQ1 AQ0 DQ7 DQ6 DQ5 DQ4
+    DQ3 DQ2 DQ1 DQ0 VDDS VSS seq_io

XSEQ CLK_I RST_N_I CE_I WE_I A4_I A3_I A2_I A1_I A0_I D7_I D6_I D5_I D4_I
+    D3_I D2_I D1_I D0_I
+    PRE_N_S WL_EN_S RD_EN_S WR_EN_S AQ4_S AQ3_S AQ2_S AQ1_S AQ0_S DQ7_S
+    DQ6_S DQ5_S DQ4_S DQ3_S DQ2_S DQ1_S DQ0_S sequencer_cosim supply={supply}

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------

XTIM WL_EN_Q WR_EN_Q PRE_N_Q SAE_N FIRE_N RWL WLE REN WRE ISO PRE_N
+    VDD VSS
+    timing
XRWL REN RWL VDD VSS replica_wl
XSAE RWL TRIM2 TRIM1 TRIM0 RD_EN_Q SAE SAE_N FIRE_N ROW_END VDD VSS sae_delay
XCOL AQ0 SEL0 SEL0_N SEL1 SEL1_N VDD VSS col_select

* ----------------------------------------------------------------------
* Row decoder
* ----------------------------------------------------------------------

XPDA AQ1 AQ2 WLE PA3 PA2 PA1 PA0 VDD VSS predecoder
XPDB AQ3 AQ4 WLE ROW_END PB3 PB2 PB1 PB0 VDD VSS predecoder_end

XWL0  PA0 PB0 WL0  VDD VSS wl_driver
XWL1  PA1 PB0 WL1  VDD VSS wl_driver
XWL2  PA2 PB0 WL2  VDD VSS wl_driver
XWL3  PA3 PB0 WL3  VDD VSS wl_driver
XWL4  PA0 PB1 WL4  VDD VSS wl_driver
XWL5  PA1 PB1 WL5  VDD VSS wl_driver
XWL6  PA2 PB1 WL6  VDD VSS wl_driver
XWL7  PA3 PB1 WL7  VDD VSS wl_driver
XWL8  PA0 PB2 WL8  VDD VSS wl_driver
XWL9  PA1 PB2 WL9  VDD VSS wl_driver
XWL10 PA2 PB2 WL10 VDD VSS wl_driver
XWL11 PA3 PB2 WL11 VDD VSS wl_driver
XWL12 PA0 PB3 WL12 VDD VSS wl_driver
XWL13 PA1 PB3 WL13 VDD VSS wl_driver
XWL14 PA2 PB3 WL14 VDD VSS wl_driver
XWL15 PA3 PB3 WL15 VDD VSS wl_driver

* ----------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------

XARR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+    PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WRE DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1
+    DQ0 RST_N_I DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS
+    array

.ends vasram
