* sense amplifier corner of an extracted slice, devices as magic writes them
.subckt bitcell BL BLB WL VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.18
XPD2 QB Q Q_N VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.18
.ends

.subckt slice BL BLB DL DLB SAE ISO PRE_N
+ Q Q_N VDD VSS
X3 Q_N PRE_N Q VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X20 VDD Q Q_N VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18
X50 xsa_tail Q Q_N VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X66 xsa_tail Q_N Q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X110 Q Q_N xsa_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X122 Q_N Q xsa_tail VSS
+ sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X74 Q ISO DL VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
X90 xsa_tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X91 Q_N Q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 Q Q_N 0.59f
C1 Q VSS 3.2f
.ends

.subckt dout_latch Q Q_N RST_N DOUT VDD VSS
XS3 X Q_N S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR4 Y Q Q_N VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
