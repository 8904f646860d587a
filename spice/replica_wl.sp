* ----------------------------------------------------------------------
* replica_wl.sp  seventeenth row driver on a dummy wordline
* ----------------------------------------------------------------------

.subckt replica_wl EN RWL VDD VSS

* Every stage carries the load of its counterpart in the row path, so the
* far end follows the selected wordline at every corner. Loads are merged
* into wide devices of the same gate area to keep the instance count low.

* ----------------------------------------------------------------------
* Row enable
* ----------------------------------------------------------------------

* REN is driven at 0.42 of the WLE driver, so it carries 0.42 of the eight
* predecoder enables and their wire: this input plus three more
XEP  VSS EN  VSS VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62
XEN  VSS EN  VSS VSS sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 ad=1.1  as=1.1  pd=8.14 ps=8.14
CEN  EN  VSS 4f

* ----------------------------------------------------------------------
* Predecoder copy
* ----------------------------------------------------------------------

* NAND3 with two inputs tied high
XPA  PN  EN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA  PN  EN  S1  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XNB  S1  VDD S2  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XNC  S2  VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XPON P   PN  VSS VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPOP P   PN  VDD VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58

* a predecode line feeds four row drivers: three more inputs and the wire
XLP  VSS P   VSS VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62
XLN  VSS P   VSS VSS sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 ad=1.1  as=1.1  pd=8.14 ps=8.14
CP   P   VSS 5f

* ----------------------------------------------------------------------
* Row driver copy
* ----------------------------------------------------------------------

* NAND3 with the second select and the read end tied high
XRA  RN  P   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRNA RN  P   S3  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XRNB S3  VDD S4  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XRNC S4  VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XDN  RWL RN  VSS VSS sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XDP  RWL RN  VDD VDD sky130_fd_pr__pfet_01v8 W=6.0  L=0.18 ad=1.74  as=1.74  pd=12.58 ps=12.58

* 32 access gates: the 16 beside a low storage node see an inverted
* channel, the 16 beside a high node and a precharged bitline do not
XGL  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.85 ad=1.95 as=1.95 pd=14.0 ps=14.0
XGH  VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.85 ad=1.95 as=1.95 pd=14.0 ps=14.0

* dummy wordline wire
CW   RWL VSS 8f

.ends replica_wl
