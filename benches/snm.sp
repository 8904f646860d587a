Read static noise margin of the 6T cell
* ----------------------------------------------------------------------
* snm.sp  read static noise margin, rotated butterfly
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Cell in read, word line and both bitlines at vdd
* ----------------------------------------------------------------------

vsupply vdd 0 {vdd}
vword   wl  0 {vdd}
vbit    bl  0 {vdd}
vbitb   blb 0 {vdd}
xcell   bl blb wl vdd 0 bitcell

* ----------------------------------------------------------------------
* Storage node drive
* ----------------------------------------------------------------------
* Each sweep holds one storage node at the other plus the diagonal offset
* and leaves the other node to its own half-cell. Swapping the resistors
* traces the second half-cell along the same diagonals, so each curve
* keeps its own mismatch.

vdiagonal diagonal 0 0
bforce_q  force_q  0 v = v(xcell.qb) + v(diagonal)
bforce_qb force_qb 0 v = v(xcell.q)  - v(diagonal)
rforce_q  force_q  xcell.q  1e-3
rforce_qb force_qb xcell.qb 1e12

.save v(diagonal) v(xcell.q) v(xcell.qb)
.dc vdiagonal {-vdd} {vdd} 1m

.control
set num_threads=1

* Q driven, QB from its half-cell
run
let sum_q_driven = v(xcell.q) + v(xcell.qb)

* QB driven, Q from its half-cell
alter rforce_q  = 1e12
alter rforce_qb = 1e-3
run
let sum_qb_driven = v(xcell.q) + v(xcell.qb)

* Lobe sizes
* Q - QB is equal on both curves, so half the difference of their sums
* is the side of the square on that diagonal. The Q low lobe lies at
* Q - QB < 0, the Q high lobe at Q - QB > 0.
let diagonal  = v(diagonal)
let gap       = dc1.sum_q_driven - sum_qb_driven
let low_side  = diagonal lt 0
let high_side = diagonal gt 0
let lobe_q_low  = vecmax(gap * low_side - 10 * high_side) / 2
let lobe_q_high = vecmax(-gap * high_side - 10 * low_side) / 2
let snm = lobe_q_low
if lobe_q_high < lobe_q_low
  let snm = lobe_q_high
end

let lobe_q_low_mv  = 1000 * lobe_q_low
let lobe_q_high_mv = 1000 * lobe_q_high
let read_snm_mv    = 1000 * snm
print lobe_q_low_mv lobe_q_high_mv read_snm_mv
.endc

.end
