* ----------------------------------------------------------------------
* pattern_wave.inc  waveform of the pattern benches
* ----------------------------------------------------------------------
* Written to the run folder, where measure_pattern.tcl reads it.

.control
* waveform columns
let clk = v(clk)
let sae = v(xmacro.sae)
let idd = -i(vsupply) - i(vseqio)
let vdd = v(vdd)
let rwl = v(xmacro.rwl)
let dout0 = v(dout0)
let dl0 = v(xmacro.xarr.xbit0.xslice.dl)
let dlb0 = v(xmacro.xarr.xbit0.xslice.dlb)
let q0 = v(xmacro.xarr.xbit0.q)
let qn0 = v(xmacro.xarr.xbit0.q_n)
let dout1 = v(dout1)
let dl1 = v(xmacro.xarr.xbit1.xslice.dl)
let dlb1 = v(xmacro.xarr.xbit1.xslice.dlb)
let q1 = v(xmacro.xarr.xbit1.q)
let qn1 = v(xmacro.xarr.xbit1.q_n)
let dout2 = v(dout2)
let dl2 = v(xmacro.xarr.xbit2.xslice.dl)
let dlb2 = v(xmacro.xarr.xbit2.xslice.dlb)
let q2 = v(xmacro.xarr.xbit2.q)
let qn2 = v(xmacro.xarr.xbit2.q_n)
let dout3 = v(dout3)
let dl3 = v(xmacro.xarr.xbit3.xslice.dl)
let dlb3 = v(xmacro.xarr.xbit3.xslice.dlb)
let q3 = v(xmacro.xarr.xbit3.q)
let qn3 = v(xmacro.xarr.xbit3.q_n)
let dout4 = v(dout4)
let dl4 = v(xmacro.xarr.xbit4.xslice.dl)
let dlb4 = v(xmacro.xarr.xbit4.xslice.dlb)
let q4 = v(xmacro.xarr.xbit4.q)
let qn4 = v(xmacro.xarr.xbit4.q_n)
let dout5 = v(dout5)
let dl5 = v(xmacro.xarr.xbit5.xslice.dl)
let dlb5 = v(xmacro.xarr.xbit5.xslice.dlb)
let q5 = v(xmacro.xarr.xbit5.q)
let qn5 = v(xmacro.xarr.xbit5.q_n)
let dout6 = v(dout6)
let dl6 = v(xmacro.xarr.xbit6.xslice.dl)
let dlb6 = v(xmacro.xarr.xbit6.xslice.dlb)
let q6 = v(xmacro.xarr.xbit6.q)
let qn6 = v(xmacro.xarr.xbit6.q_n)
let dout7 = v(dout7)
let dl7 = v(xmacro.xarr.xbit7.xslice.dl)
let dlb7 = v(xmacro.xarr.xbit7.xslice.dlb)
let q7 = v(xmacro.xarr.xbit7.q)
let qn7 = v(xmacro.xarr.xbit7.q_n)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let wl2 = v(xmacro.wl2)
let wl3 = v(xmacro.wl3)
let wl4 = v(xmacro.wl4)
let wl5 = v(xmacro.wl5)
let wl6 = v(xmacro.wl6)
let wl7 = v(xmacro.wl7)
let wl8 = v(xmacro.wl8)
let wl9 = v(xmacro.wl9)
let wl10 = v(xmacro.wl10)
let wl11 = v(xmacro.wl11)
let wl12 = v(xmacro.wl12)
let wl13 = v(xmacro.wl13)
let wl14 = v(xmacro.wl14)
let wl15 = v(xmacro.wl15)
let bl0 = v(xmacro.xarr.xbit0.bl0)
let blb0 = v(xmacro.xarr.xbit0.blb0)
let bl1 = v(xmacro.xarr.xbit0.bl1)
let blb1 = v(xmacro.xarr.xbit0.blb1)
let bl2 = v(xmacro.xarr.xbit1.bl0)
let blb2 = v(xmacro.xarr.xbit1.blb0)
let bl3 = v(xmacro.xarr.xbit1.bl1)
let blb3 = v(xmacro.xarr.xbit1.blb1)
let bl4 = v(xmacro.xarr.xbit2.bl0)
let blb4 = v(xmacro.xarr.xbit2.blb0)
let bl5 = v(xmacro.xarr.xbit2.bl1)
let blb5 = v(xmacro.xarr.xbit2.blb1)
let bl6 = v(xmacro.xarr.xbit3.bl0)
let blb6 = v(xmacro.xarr.xbit3.blb0)
let bl7 = v(xmacro.xarr.xbit3.bl1)
let blb7 = v(xmacro.xarr.xbit3.blb1)
let bl8 = v(xmacro.xarr.xbit4.bl0)
let blb8 = v(xmacro.xarr.xbit4.blb0)
let bl9 = v(xmacro.xarr.xbit4.bl1)
let blb9 = v(xmacro.xarr.xbit4.blb1)
let bl10 = v(xmacro.xarr.xbit5.bl0)
let blb10 = v(xmacro.xarr.xbit5.blb0)
let bl11 = v(xmacro.xarr.xbit5.bl1)
let blb11 = v(xmacro.xarr.xbit5.blb1)
let bl12 = v(xmacro.xarr.xbit6.bl0)
let blb12 = v(xmacro.xarr.xbit6.blb0)
let bl13 = v(xmacro.xarr.xbit6.bl1)
let blb13 = v(xmacro.xarr.xbit6.blb1)
let bl14 = v(xmacro.xarr.xbit7.bl0)
let blb14 = v(xmacro.xarr.xbit7.blb0)
let bl15 = v(xmacro.xarr.xbit7.bl1)
let blb15 = v(xmacro.xarr.xbit7.blb1)

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pattern.wave clk sae idd vdd rwl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dl4 dlb4 dl5 dlb5 dl6 dlb6 dl7 dlb7 q0 qn0 q1 qn1 q2 qn2 q3 qn3 q4 qn4 q5 qn5 q6 qn6 q7 qn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
.endc
