* ----------------------------------------------------------------------
* pattern_probe.inc  saved nodes of the pattern benches
* ----------------------------------------------------------------------
* The including deck sets the .tran line and then includes its own
* pattern_<mode>.win, which runs the transient, and pattern_wave.inc.
* Only the nodes that measure_pattern.tcl reads are saved. The
* sense-amplifier latch nodes Q and Q_N are ports of the slice, so ngspice
* names them after the bit's nets, xmacro.xarr.xbitN.q and .q_n.

.control
set num_threads=1

* The operating point comes from a 2 ns transient with the Newton
* iteration and the gmin and source stepping off. The direct iteration
* failed after about 27 s at most corners, and at sf, -40 C, 1.62 V the
* dynamic gmin stepping failed after about 280 s before the true gmin
* stepping converged.
optran 0 0 0 100p 2n 0

save v(clk) v(vdd) i(vsupply) i(vseqio) v(xmacro.sae) v(xmacro.rwl)
save v(xmacro.xarr.xbit0.q) v(xmacro.xarr.xbit1.q) v(xmacro.xarr.xbit2.q) v(xmacro.xarr.xbit3.q) v(xmacro.xarr.xbit4.q) v(xmacro.xarr.xbit5.q) v(xmacro.xarr.xbit6.q) v(xmacro.xarr.xbit7.q)
save v(xmacro.xarr.xbit0.q_n) v(xmacro.xarr.xbit1.q_n) v(xmacro.xarr.xbit2.q_n) v(xmacro.xarr.xbit3.q_n) v(xmacro.xarr.xbit4.q_n) v(xmacro.xarr.xbit5.q_n) v(xmacro.xarr.xbit6.q_n) v(xmacro.xarr.xbit7.q_n)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(xmacro.xarr.xbit0.xslice.dl) v(xmacro.xarr.xbit1.xslice.dl) v(xmacro.xarr.xbit2.xslice.dl) v(xmacro.xarr.xbit3.xslice.dl) v(xmacro.xarr.xbit4.xslice.dl) v(xmacro.xarr.xbit5.xslice.dl) v(xmacro.xarr.xbit6.xslice.dl) v(xmacro.xarr.xbit7.xslice.dl)
save v(xmacro.xarr.xbit0.xslice.dlb) v(xmacro.xarr.xbit1.xslice.dlb) v(xmacro.xarr.xbit2.xslice.dlb) v(xmacro.xarr.xbit3.xslice.dlb) v(xmacro.xarr.xbit4.xslice.dlb) v(xmacro.xarr.xbit5.xslice.dlb) v(xmacro.xarr.xbit6.xslice.dlb) v(xmacro.xarr.xbit7.xslice.dlb)
save v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
save v(xmacro.xarr.xbit0.bl0) v(xmacro.xarr.xbit0.bl1) v(xmacro.xarr.xbit1.bl0) v(xmacro.xarr.xbit1.bl1) v(xmacro.xarr.xbit2.bl0) v(xmacro.xarr.xbit2.bl1) v(xmacro.xarr.xbit3.bl0) v(xmacro.xarr.xbit3.bl1) v(xmacro.xarr.xbit4.bl0) v(xmacro.xarr.xbit4.bl1) v(xmacro.xarr.xbit5.bl0) v(xmacro.xarr.xbit5.bl1) v(xmacro.xarr.xbit6.bl0) v(xmacro.xarr.xbit6.bl1) v(xmacro.xarr.xbit7.bl0) v(xmacro.xarr.xbit7.bl1)
save v(xmacro.xarr.xbit0.blb0) v(xmacro.xarr.xbit0.blb1) v(xmacro.xarr.xbit1.blb0) v(xmacro.xarr.xbit1.blb1) v(xmacro.xarr.xbit2.blb0) v(xmacro.xarr.xbit2.blb1) v(xmacro.xarr.xbit3.blb0) v(xmacro.xarr.xbit3.blb1) v(xmacro.xarr.xbit4.blb0) v(xmacro.xarr.xbit4.blb1) v(xmacro.xarr.xbit5.blb0) v(xmacro.xarr.xbit5.blb1) v(xmacro.xarr.xbit6.blb0) v(xmacro.xarr.xbit6.blb1) v(xmacro.xarr.xbit7.blb0) v(xmacro.xarr.xbit7.blb1)
.endc
