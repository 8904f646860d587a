* ----------------------------------------------------------------------
* bitcell.sp  6T SRAM cell
* ----------------------------------------------------------------------

.subckt bitcell BL BLB WL VDD VSS

* pull-downs: three times the access width for read margin
XPD1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPD2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1

* access: lengthened rather than narrowed (0.42 is the minimum width) to
* read with about 59 uA at tt, 1.80 V, where L = 0.18 read with 138 uA
XPG1 BL  WL Q  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.85 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.85 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-ups: lengthened with the access devices so a write still wins at
* sf, -40 C, 1.40 V; at L = 0.18 a 0.85 access device left the cell
* undecided at fs, 85 C
XPU1 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bitcell
