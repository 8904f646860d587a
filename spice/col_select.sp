* ----------------------------------------------------------------------
* col_select.sp  column mux select drivers
* ----------------------------------------------------------------------

.subckt col_select A0 SEL0 SEL0_N SEL1 SEL1_N VDD VSS

* The selects follow A_Q[0] alone and move only when it changes, while
* the data lines are still precharged at the start of an access.

XAN   A0_N   A0     VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP   A0_N   A0     VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* leg 0, A0 low: 16 um of NMOS gate, then 32 um of PMOS gate
XD0N  SEL0   A0     VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XD0P  SEL0   A0     VDD  VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XE0N  SEL0_N SEL0   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XE0P  SEL0_N SEL0   VDD  VDD sky130_fd_pr__pfet_01v8 W=3.0  L=0.18 ad=0.87  as=0.87  pd=6.58 ps=6.58

* leg 1, A0 high
XD1N  SEL1   A0_N   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XD1P  SEL1   A0_N   VDD  VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XE1N  SEL1_N SEL1   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XE1P  SEL1_N SEL1   VDD  VDD sky130_fd_pr__pfet_01v8 W=3.0  L=0.18 ad=0.87  as=0.87  pd=6.58 ps=6.58

* select wires across eight bits
CW0   SEL0   VSS 10f
CW0N  SEL0_N VSS 10f
CW1   SEL1   VSS 10f
CW1N  SEL1_N VSS 10f

.ends col_select
