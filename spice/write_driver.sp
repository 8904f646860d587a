* ----------------------------------------------------------------------
* write_driver.sp  data-line pull-down with cross-coupled restore
* ----------------------------------------------------------------------

.subckt write_driver DL DLB D WR_EN VDD VSS

* data complement
XDN  D_N D   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP  D_N D   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pull-down stacks, wide enough to overpower a cell pull-up through the mux leg
XN1  DL  WR_EN N1  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2  N1  D_N   VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3  DLB WR_EN N2  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4  N2  D     VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restore, small so a read split is not disturbed
XP1  DL  DLB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2  DLB DL  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends write_driver
