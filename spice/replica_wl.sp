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

* a predecode line feeds four row drivers: three more inputs, the half of
* this one that the scaled copy below leaves out, and the wire
XLP  VSS P   VSS VDD sky130_fd_pr__pfet_01v8 W=2.94 L=0.18 ad=0.85 as=0.85 pd=6.46 ps=6.46
XLN  VSS P   VSS VSS sky130_fd_pr__nfet_01v8 W=4.41 L=0.15 ad=1.28 as=1.28 pd=9.4  ps=9.4
CP   P   VSS 5f

* ----------------------------------------------------------------------
* Row driver copy, half scale
* ----------------------------------------------------------------------
* The row driver and its wordline are copied at half width and half load,
* which keeps the delay and halves the energy of a replica that switches
* in every access.

* NAND3 with the second select and the read end tied high
XRA  RN  P   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNA RN  P   S3  VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XRNB S3  VDD S4  VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XRNC S4  VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XDN  RWL RN  VSS VSS sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDP  RWL RN  VDD VDD sky130_fd_pr__pfet_01v8 W=3.0  L=0.18 ad=0.87  as=0.87  pd=6.58 ps=6.58

* 16 of the 32 access gates: the 8 beside a low storage node see an
* inverted channel, the 8 beside a high node and a precharged bitline do not
XGL  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.85 ad=0.97 as=0.97 pd=7.3 ps=7.3
XGH  VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.85 ad=0.97 as=0.97 pd=7.3 ps=7.3

* half the wordline wire, 20 fF across 16 columns at 1.2 fF a column as
* extracted
CW   RWL VSS 10f

.ends replica_wl
