* ----------------------------------------------------------------------
* wl_driver.sp  row NAND and wordline driver
* ----------------------------------------------------------------------

.subckt wl_driver PA PB WL VDD VSS

* row select; PB falls first at the end of a read (ROW_END in the B
* predecoder), so its pull-up is the wide one
XPA WL_N PA  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB WL_N PB  VDD VDD sky130_fd_pr__pfet_01v8 W=3.0  L=0.18 ad=0.87  as=0.87  pd=6.58 ps=6.58
XNA WL_N PA  S1  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XNB S1   PB  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1

* driver for 32 access gates of 0.42/0.85 and the wire; the pull-down
* brings the row below 0.4 V within about 60 ps at tt
XDN WL WL_N VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDP WL WL_N VDD VDD sky130_fd_pr__pfet_01v8 W=6.0 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wordline wire over the eight neighbour columns; the drawn slices carry
* their own 1.2 fF each in their extraction
CW WL VSS 10f

.ends wl_driver
