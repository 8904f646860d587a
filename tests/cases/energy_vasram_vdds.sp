* energy rewrite case: a wordline driver on VDDS
.subckt vasram CLK A0 DOUT0 VDD VDDS VSS supply=1.8
XIO  CLK CLK_I VDDS VSS seq_io
XSEQ CLK_I PRE_N_S sequencer_cosim supply={supply}
XTIM PRE_N_S SAE_N FIRE_N RWL WLE
+    REN ISO PRE_N NEW_PORT VDD VSS timing
XWL0 PA0 PB0 SAE_N WL0 VDDS VSS wl_driver
CWIRE WL0 VSS 2f
XARR WL0 PRE_N DOUT0 VDD VSS array
.ends vasram
