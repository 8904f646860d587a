* ----------------------------------------------------------------------
* precharge.sp  bitline precharge and equalize
* ----------------------------------------------------------------------

.subckt precharge BL BLB PRE_N VDD

* precharge, restores a written bitline from 0 V in about 0.6 ns at ss
XP1 BL  PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equalize
XEQ BL  PRE_N BLB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends precharge
