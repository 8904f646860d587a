* ----------------------------------------------------------------------
* sense_amp.sp  clocked latch sense amplifier with isolation
* ----------------------------------------------------------------------

.subckt sense_amp DL DLB SAE ISO PRE_N Q Q_N VDD VSS

* isolation, off while the latch resolves and through a write
XISO1 DL  ISO Q   VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISO2 DLB ISO Q_N VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch pair, two units a side for a common-centroid layout (0.6 um2 a side for offset)
XNA1 Q   Q_N TAIL VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 Q   Q_N TAIL VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 Q_N Q   TAIL VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 Q_N Q   TAIL VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restore
XPA  Q   Q_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB  Q_N Q   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tail
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch-node precharge and equalize
XPC1 Q   PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 Q_N PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQ  Q   PRE_N Q_N VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sense_amp
