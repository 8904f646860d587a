* energy rewrite case: a device on VDD at the macro level (MP1)
.subckt vasram CLK A0 DOUT0 VDD VDDS VSS supply=1.8
XIO  CLK CLK_I VDDS VSS seq_io
XSEQ CLK_I PRE_N_S sequencer_cosim supply={supply}
XTIM PRE_N_S SAE_N FIRE_N RWL WLE
+    REN ISO PRE_N NEW_PORT VDD VSS timing
XWL0 PA0 PB0 SAE_N WL0 VDD VSS wl_driver
CWIRE WL0 VSS 2f
MP1 RE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XARR WL0 PRE_N DOUT0 VDD VSS array
.ends vasram
