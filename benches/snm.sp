read static noise margin of the 6T cell
* ----------------------------------------------------------------------
* snm.sp  read static noise margin, butterfly
* ----------------------------------------------------------------------

vsupply vdd 0 {vdd}
vword   wl  0 {vdd}
vbit    bl  0 {vdd}
vbitb   blb 0 {vdd}
xcell   bl blb wl vdd 0 bitcell

vdiag     diag     0 0
bforce_q  force_q  0 v = v(xcell.qb) + v(diag)
bforce_qb force_qb 0 v = v(xcell.q) - v(diag)
rforce_q  force_q  xcell.q  1e-3
rforce_qb force_qb xcell.qb 1e12

.dc vdiag {-vdd} {vdd} 1m

.control
set num_threads=1
run
display
let sum_a = v(xcell.q) + v(xcell.qb)
alter rforce_q = 1e12
alter rforce_qb = 1e-3
run
let sum_b = v(xcell.q) + v(xcell.qb)
let gap = dc1.sum_a - sum_b
display
wrdata gap gap dc1.sum_a sum_b dc1.v(xcell.q) dc1.v(xcell.qb) v(xcell.q) v(xcell.qb)
.endc
.end
