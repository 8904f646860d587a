* a capacitor without its second net
.subckt slice BL BLB VSS
Cw0 BL BLB 1e-15
Cw1 BL 2.5e-16
.ends slice
