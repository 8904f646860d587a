* ----------------------------------------------------------------------
* wl_driver.sp  row NAND and wordline driver
* ----------------------------------------------------------------------

.subckt wl_driver PA PB WL VDD VSS

* row select
XPA WL_N PA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB WL_N PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA WL_N PA S1  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB S1   PB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* driver for 32 access gates and the wire, about 35 fF
XDN WL WL_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP WL WL_N VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wordline wire
CW WL VSS 8f

.ends wl_driver
