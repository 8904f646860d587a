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
* predecoder enables and their wire: this input plus the rest
XEP  VSS EN  VSS VDD sky130_fd_pr__pfet_01v8 W=2.40 L=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
XEN  VSS EN  VSS VSS sky130_fd_pr__nfet_01v8 W=3.60 L=0.15 ad=1.04  as=1.04  pd=7.78 ps=7.78
CEN  EN  VSS 4f

* ----------------------------------------------------------------------
* B predecoder copy, half scale
* ----------------------------------------------------------------------
* The predecoder and its line are copied at half their width and load,
* the row driver and its wordline at a quarter. That keeps the delay and
* cuts the energy of a replica that switches in every read and write. At
* a quarter, the predecoder's NMOS would sit at the minimum width and the
* replica fell 26 ps behind the selected row at ss, -40 C.

* NAND3 with two inputs tied high, and the NOR output with ROW_END held
* low behind its own copy of the shared pull-up
XPA  PN  EN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA  PN  EN  S1  VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XNB  S1  VDD S2  VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XNC  S2  VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XPON P   PN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPOE P   VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPOT T   VSS VDD VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPOP P   PN  T   VDD sky130_fd_pr__pfet_01v8 W=1.5  L=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58

* a B line feeds four row drivers (PMOS 3.0, NMOS 1.26 each) and 5 fF of
* wire; half of that, less the quarter-scale row input below
XLP  VSS P   VSS VDD sky130_fd_pr__pfet_01v8 W=5.25 L=0.18 ad=1.52 as=1.52 pd=11.1 ps=11.1
XLN  VSS P   VSS VSS sky130_fd_pr__nfet_01v8 W=2.10 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
CP   P   VSS 2.5f

* ----------------------------------------------------------------------
* Row driver copy, quarter scale
* ----------------------------------------------------------------------

* NAND2 with the A select tied high
XRA  RN  P   VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.18 ad=0.218 as=0.218 pd=2.08 ps=2.08
XRNA RN  VDD S4  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNB S4  P   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN  RWL RN  VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.363 as=0.363 pd=3.08 ps=3.08
XDP  RWL RN  VDD VDD sky130_fd_pr__pfet_01v8 W=1.5  L=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58

* 8 of the 32 access gates: the 4 beside a low storage node see an
* inverted channel, the 4 beside a high node and a precharged bitline do not
XGL  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.85 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGH  VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.85 ad=0.487 as=0.487 pd=3.94 ps=3.94

* a quarter of the wordline wire, 20 fF across 16 columns at 1.2 fF a
* column as extracted
CW   RWL VSS 5f

.ends replica_wl
