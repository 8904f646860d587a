* ----------------------------------------------------------------------
* dout_latch.sp  buffered NOR SR latch and output driver
* ----------------------------------------------------------------------

.subckt dout_latch Q Q_N RST_N DOUT VDD VSS

* latch-node buffers, identical on Q and Q_N (1.68 um of gate each). Their
* outputs sit low between reads whatever DOUT holds, so both latch nodes
* carry the same load in every read. The wide PMOS raises the trip point,
* so the buffer answers early on the latch node's slow fall.
XIQN  IQ   Q     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIQP  IQ   Q     VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.365 as=0.365 pd=3.1  ps=3.1
XINN  IQN  Q_N   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINP  IQN  Q_N   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.365 as=0.365 pd=3.1  ps=3.1

* reset inverter, minimum
XRN   RST  RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP   RST  RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set side: Y = NOR(IQN, X), Y drives DOUT
XYN1  Y    IQN   VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XYN2  Y    X     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the rise of Y in a read of 0 is the slowest stage, so the stack is wide
* and X, the late input, sits next to Y
XYP1  YP   IQN   VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XYP2  Y    X     YP  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94

* reset side: X = NOR(IQ, Y, RST)
* IQ's two devices match IQN's on the set side, so the buffers see the
* same load
XXN1  X    IQ    VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XXN2  X    Y     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XXN3  X    RST   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* X rises after Y has fallen, off the read path, so the rest of the stack
* is minimum
XXP1  XP1  RST   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XXP2  XP2  IQ    XP1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XXP3  X    Y     XP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver for 20 fF
XON   DOUT Y     VSS VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XOP   DOUT Y     VDD VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends dout_latch
