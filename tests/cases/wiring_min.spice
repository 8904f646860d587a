* the same two bitcells in the minimum capacitance style

.subckt slice
X0 a_253_1723# a_322_1697# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
X1 a_322_461# WL0 BL VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X2 a_322_1697# WL1 BL VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X3 a_253_487# a_322_461# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
X4 a_253_1723# WL1 BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X5 a_322_461# a_253_487# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
X6 a_253_487# WL0 BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.2205 ps=1.66 w=0.42 l=0.85
X7 a_322_1697# a_253_1723# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.3276 ps=1.78 w=1.26 l=0.18
C0 BLB BL 0.26f
C1 BL VSS 4.5f $ **FLOATING
C2 WL0 BL 0.08f
C3 a_253_487# a_322_461# 0.19f
C4 a_322_1697# VSS 0.035f
C5 a_253_1723# BLB 0.017f
C6 WL1 a_253_1723# 0.00147f
C7 WL0 a_322_1697# 0
.ends
