* energy rewrite case: an instance that fits no group (XRE)
.subckt vasram CLK A0 DOUT0 VDD VDDS VSS supply=1.8
XIO  CLK CLK_I VDDS VSS seq_io
XSEQ CLK_I PRE_N_S sequencer_cosim supply={supply}
XTIM PRE_N_S SAE_N FIRE_N RWL WLE
+    REN ISO PRE_N NEW_PORT VDD VSS timing
XWL0 PA0 PB0 SAE_N WL0 VDD VSS wl_driver
CWIRE WL0 VSS 2f
XRE SAE_N PB0 RE VDD VSS row_end
XARR WL0 PRE_N DOUT0 VDD VSS array
.ends vasram
