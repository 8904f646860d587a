* energy rewrite case: a timing cell without the hold NAND (XH1)
.subckt slice BL BLB PRE_N SAE ISO D WR_EN Q Q_N WL0 VDD VSS
X1 VDD PRE_N BL VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.18
X2 dlb PRE_N VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.18
X3 VDD Q Q_N VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18
X4 Q ISO dl VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
X5 VDD dl dlb VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X6 VDD D xwd_d_n VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18
X7 xcol_xc0_qb xcol_xc0_q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1449 pd=1.53 as=0.084 ps=0.82 w=0.42 l=0.3
X8 xcol_xc0_q WL0 BL VSS sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.66 as=0.1197 ps=1.41 w=0.42 l=0.85
C1 BL VDD 1.7e-15
C2 BL VSS 9.1e-15
.ends slice
.subckt bitcell BL BLB WL VDD VSS
XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1 as=0.1 pd=1 ps=1
.ends bitcell
.subckt timing SAE_N FIRE_N ISO PRE_N WRE_N VDD VSS
XI1A ISO FIRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1D ISO FIRE_N I1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQ4P PRE_N PR2 VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWISO ISO VSS 10f
.ends timing
.subckt sae_delay RWL RD_EN SAE SAE_N FIRE_N ROW_END VDD VSS
XPRE FIRE_N RD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKEEP FIRE_N FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFOOT FOOT RD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL0S FIRE_N SEL0 L0 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL0T L0 RWL FOOT VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN SAE FIRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP SAE FIRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6
CW     SAE   VSS   12f
XFN FIRE FIRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFP FIRE FIRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEPRE END_N RD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENP ROW_END END_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sae_delay
