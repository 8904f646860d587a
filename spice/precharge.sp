* ----------------------------------------------------------------------
* precharge.sp  bitline precharge and equalize
* ----------------------------------------------------------------------

.subckt precharge BL BLB PRE_N VDD

* precharge, restores a fully written bitline within the low phase
XP1 BL  PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equalize
XEQ BL  PRE_N BLB VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends precharge
