* three capacitors of known value, for the wiring crossings' scaling
.subckt slice BL BLB VSS
X0 BL BLB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 BL BLB 1e-15
Cw1 BL VSS 2.5e-16
Cw2 BLB VSS 4e-17
.ends slice
