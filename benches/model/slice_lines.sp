Read current and line capacitances of the extracted slice
* ----------------------------------------------------------------------
* slice_lines.sp  cell read current and line capacitance, extracted slice
* ----------------------------------------------------------------------
* model.tcl runs a copy of this deck in the run folder, with the corner's
* header and cells included after the title line.
*
* The ports are held at the levels of a read just before the sense
* enable: precharge off, leg 0 on, isolation devices on, tail off. The
* read current is the current that row 0's cell, holding 0, draws from
* the bitline at the precharge level with its wordline at the supply.
* The capacitances come from small-signal runs at 10 MHz with every
* wordline low: the bitline alone (leg 0 off), then the bitline with the
* data line and the latch node behind the isolation device (leg 0 on).
* The neighbouring column's lines are held at the precharge level. Both
* figures therefore include the extracted wiring and every junction and
* gate on the nets at their read bias.

.param supply   = {vdd}
.param wordline = 1
.param leg      = 0

vsupply vdd  0 {supply}
vlow    low  0 0
vbl     bl   0 dc {supply} ac 1
vblb    blb  0 {supply}
vbln    bln  0 {supply}
vblbn   blbn 0 {supply}
vwl0    wl0  0 {wordline * supply}
vpre    pre_n 0 {supply}
vsel0   sel0   0 {leg * supply}
vsel0n  sel0_n 0 {(1 - leg) * supply}
vsel1   sel1   0 0
vsel1n  sel1_n 0 {supply}
vsae    sae 0 0
viso    iso 0 0

xslice wl0 low low low low low low low low low low low low low low low
+      bl blb bln blbn pre_n sel0 sel0_n sel1 sel1_n sae iso low low q q_n
+      vdd 0 slice
xout   q q_n vdd dout vdd 0 dout_latch
cdout  dout 0 20f

* row 0 holds 0 and the rest of the column 1; the lines start precharged
.nodeset v(xslice.dl)={supply} v(xslice.dlb)={supply} v(q)={supply} v(q_n)={supply}
.nodeset v(xout.x)={supply} v(xout.y)=0
.nodeset v(xslice.xcol_xc0_q)=0 v(xslice.xcol_xc0_qb)={supply}
.nodeset v(xslice.xcol_xc1_q)={supply} v(xslice.xcol_xc1_qb)=0
.nodeset v(xslice.xcol_xc2_q)={supply} v(xslice.xcol_xc2_qb)=0
.nodeset v(xslice.xcol_xc3_q)={supply} v(xslice.xcol_xc3_qb)=0
.nodeset v(xslice.xcol_xc4_q)={supply} v(xslice.xcol_xc4_qb)=0
.nodeset v(xslice.xcol_xc5_q)={supply} v(xslice.xcol_xc5_qb)=0
.nodeset v(xslice.xcol_xc6_q)={supply} v(xslice.xcol_xc6_qb)=0
.nodeset v(xslice.xcol_xc7_q)={supply} v(xslice.xcol_xc7_qb)=0
.nodeset v(xslice.xcol_xc8_q)={supply} v(xslice.xcol_xc8_qb)=0
.nodeset v(xslice.xcol_xc9_q)={supply} v(xslice.xcol_xc9_qb)=0
.nodeset v(xslice.xcol_xc10_q)={supply} v(xslice.xcol_xc10_qb)=0
.nodeset v(xslice.xcol_xc11_q)={supply} v(xslice.xcol_xc11_qb)=0
.nodeset v(xslice.xcol_xc12_q)={supply} v(xslice.xcol_xc12_qb)=0
.nodeset v(xslice.xcol_xc13_q)={supply} v(xslice.xcol_xc13_qb)=0
.nodeset v(xslice.xcol_xc14_q)={supply} v(xslice.xcol_xc14_qb)=0
.nodeset v(xslice.xcol_xc15_q)={supply} v(xslice.xcol_xc15_qb)=0

.control
set num_threads=1

* read current, and the cell's low node, which must stay low
op
let i_cell_ua = -1e6 * i(vbl)
let cell_low_v = v(xslice.xcol_xc0_q)
let supply_v = v(vdd)
print i_cell_ua
print cell_low_v
print supply_v

* bitline alone
alterparam wordline = 0
reset
ac lin 1 10meg 10meg
let c_bitline_ff = 1e15 * abs(imag(i(vbl))) / (2 * pi * real(frequency))
print c_bitline_ff

* bitline with the data line and latch node
alterparam leg = 1
reset
ac lin 1 10meg 10meg
let c_read_ff = 1e15 * abs(imag(i(vbl))) / (2 * pi * real(frequency))
print c_read_ff
.endc

.end
