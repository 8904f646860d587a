* ----------------------------------------------------------------------
* wl_driver.sp  row NAND and wordline driver
* ----------------------------------------------------------------------

.subckt wl_driver PA PB RDE_N WL VDD VSS

* row select, NAND3 with the read end: RDE_N (SAE_N) closes a read row
* two gates after the sense enable, before the bitlines fall further
XPA WL_N PA    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB WL_N PB    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPR WL_N RDE_N VDD VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNA WL_N PA    S1  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XNB S1   PB    S2  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XNR S2   RDE_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1

* driver for 32 access gates of 0.42/0.85 and the wire, about 125 fF
XDN WL WL_N VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XDP WL WL_N VDD VDD sky130_fd_pr__pfet_01v8 W=6.0 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wordline wire over the eight neighbour columns; the drawn slices carry
* their own 1.2 fF each in their extraction
CW WL VSS 10f

.ends wl_driver
