* two bitcells of one column, as signoff extract names them
.subckt slice WL0 WL1 BL BLB VDD VSS
X0 xc0_q WL0 BL VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X1 xc0_qb WL0 BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X2 xc0_q xc0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
X3 xc0_qb xc0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
X4 xc1_q WL1 BL VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X5 xc1_qb WL1 BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X6 xc1_q xc1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
X7 xc1_qb xc1_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
Cw0 BL BLB 3e-16
Cw1 BL VSS 5e-15
Cw2 BL WL0 1e-16
Cw3 xc0_q xc0_qb 2e-16
Cw4 VSS xc1_q 4e-17
Cw5 BLB xc1_qb 2e-17
Cw6 WL1 xc1_qb 1.25e-18
.ends slice
