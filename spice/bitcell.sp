* ----------------------------------------------------------------------
* bitcell.sp  6T SRAM cell
* ----------------------------------------------------------------------

.subckt bitcell BL BLB WL VDD VSS

* pull-downs: cell ratio 3 against the access devices for read margin;
* every device at L = 0.18 to cut the pull-up leakage at ff, 85 C
XPD1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPD2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1

* access
XPG1 BL  WL Q  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-ups: minimum, weaker than the access devices so a write wins
XPU1 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bitcell
