* ----------------------------------------------------------------------
* mux_leg.sp  column mux transmission gates
* ----------------------------------------------------------------------

.subckt mux_leg BL BLB DL DLB SEL SEL_N VDD VSS

* NMOS passes the write low, PMOS carries the small read swing near VDD;
* half the first cut's widths, since the read swing is now a few hundred mV
XN1 BL  SEL   DL  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 BL  SEL_N DL  VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN2 BLB SEL   DLB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 BLB SEL_N DLB VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends mux_leg
