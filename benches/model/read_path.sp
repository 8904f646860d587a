Read path of one bit for the model's delays
* ----------------------------------------------------------------------
* read_path.sp  one bit's read path with the macro's periphery
* ----------------------------------------------------------------------
* model.tcl runs a copy of this deck in the run folder, with the corner's
* header and cells after the title line, and writes the files that it
* includes: read_path.loads, read_path.stim (TRIM stepped in the low
* phase between reads) and read_path.control (one measure per edge).
*
* The whole periphery is present, so each block is driven and loaded by
* its neighbours as in the macro. Bit 0 is the macro's own bit. Bits 1 to
* 7 are loads only: their cells on the two rows read, their precharge
* devices and mux legs, gate area for the rest, and the extracted wiring
* of their slices on the shared nets. Without that wiring (16 fF on SAE)
* SAE rose 23 ps early against the whole macro at tt.

.param supply = {vdd}

.include "$ROOT/spice/sequencer_cosim.sp"
.include "$ROOT/spice/bit.sp"

* model.tcl puts pattern_fast's own line here, with its output delay
.model sequencer_model d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=2.2n

vsupply vdd  0 {supply}
vseqio  vdds 0 {supply}

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------

xio  clk rst_n ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+    clk_i rst_n_i ce_i we_i a4_i a3_i a2_i a1_i a0_i d7_i d6_i d5_i d4_i
+    d3_i d2_i d1_i d0_i
+    pre_n_s wl_en_s rd_en_s wr_en_s aq4_s aq3_s aq2_s aq1_s aq0_s dq7_s
+    dq6_s dq5_s dq4_s dq3_s dq2_s dq1_s dq0_s
+    pre_n_q wl_en_q rd_en_q wr_en_q aq4 aq3 aq2 aq1 aq0 dq7 dq6 dq5 dq4
+    dq3 dq2 dq1 dq0 vdds 0 seq_io

xseq clk_i rst_n_i ce_i we_i a4_i a3_i a2_i a1_i a0_i d7_i d6_i d5_i d4_i
+    d3_i d2_i d1_i d0_i
+    pre_n_s wl_en_s rd_en_s wr_en_s aq4_s aq3_s aq2_s aq1_s aq0_s dq7_s
+    dq6_s dq5_s dq4_s dq3_s dq2_s dq1_s dq0_s sequencer_cosim supply={supply}

* ----------------------------------------------------------------------
* Timing, replica wordline, sense-enable chain, column select
* ----------------------------------------------------------------------

xtim wl_en_q wr_en_q pre_n_q sae_n fire_n rwl wle ren wre iso pre_n
+    vdd 0 timing
xrwl ren rwl vdd 0 replica_wl
xsae rwl trim2 trim1 trim0 rd_en_q sae sae_n fire_n row_end vdd 0 sae_delay
xcol aq0 sel0 sel0_n sel1 sel1_n vdd 0 col_select

* ----------------------------------------------------------------------
* Row decoder
* ----------------------------------------------------------------------

xpda aq1 aq2 wle pa3 pa2 pa1 pa0 vdd 0 predecoder
xpdb aq3 aq4 wle row_end pb3 pb2 pb1 pb0 vdd 0 predecoder_end

xwl0  pa0 pb0 wl0  vdd 0 wl_driver
xwl1  pa1 pb0 wl1  vdd 0 wl_driver
xwl2  pa2 pb0 wl2  vdd 0 wl_driver
xwl3  pa3 pb0 wl3  vdd 0 wl_driver
xwl4  pa0 pb1 wl4  vdd 0 wl_driver
xwl5  pa1 pb1 wl5  vdd 0 wl_driver
xwl6  pa2 pb1 wl6  vdd 0 wl_driver
xwl7  pa3 pb1 wl7  vdd 0 wl_driver
xwl8  pa0 pb2 wl8  vdd 0 wl_driver
xwl9  pa1 pb2 wl9  vdd 0 wl_driver
xwl10 pa2 pb2 wl10 vdd 0 wl_driver
xwl11 pa3 pb2 wl11 vdd 0 wl_driver
xwl12 pa0 pb3 wl12 vdd 0 wl_driver
xwl13 pa1 pb3 wl13 vdd 0 wl_driver
xwl14 pa2 pb3 wl14 vdd 0 wl_driver
xwl15 pa3 pb3 wl15 vdd 0 wl_driver

* ----------------------------------------------------------------------
* Bit 0
* ----------------------------------------------------------------------

xbit0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+     wl15 pre_n sel0 sel0_n sel1 sel1_n sae iso wre dq0 rst_n_i dout0
+     vdd 0 bit
cdout0 dout0 0 20f

* ----------------------------------------------------------------------
* Loads of bits 1 to 7
* ----------------------------------------------------------------------

* their cells on the two rows read, bitlines at the precharge level
xw0c2  vdd vdd wl0 vdd 0 bitcell
xw0c3  vdd vdd wl0 vdd 0 bitcell
xw0c4  vdd vdd wl0 vdd 0 bitcell
xw0c5  vdd vdd wl0 vdd 0 bitcell
xw0c6  vdd vdd wl0 vdd 0 bitcell
xw0c7  vdd vdd wl0 vdd 0 bitcell
xw0c8  vdd vdd wl0 vdd 0 bitcell
xw0c9  vdd vdd wl0 vdd 0 bitcell
xw0c10 vdd vdd wl0 vdd 0 bitcell
xw0c11 vdd vdd wl0 vdd 0 bitcell
xw0c12 vdd vdd wl0 vdd 0 bitcell
xw0c13 vdd vdd wl0 vdd 0 bitcell
xw0c14 vdd vdd wl0 vdd 0 bitcell
xw0c15 vdd vdd wl0 vdd 0 bitcell
xw1c2  vdd vdd wl1 vdd 0 bitcell
xw1c3  vdd vdd wl1 vdd 0 bitcell
xw1c4  vdd vdd wl1 vdd 0 bitcell
xw1c5  vdd vdd wl1 vdd 0 bitcell
xw1c6  vdd vdd wl1 vdd 0 bitcell
xw1c7  vdd vdd wl1 vdd 0 bitcell
xw1c8  vdd vdd wl1 vdd 0 bitcell
xw1c9  vdd vdd wl1 vdd 0 bitcell
xw1c10 vdd vdd wl1 vdd 0 bitcell
xw1c11 vdd vdd wl1 vdd 0 bitcell
xw1c12 vdd vdd wl1 vdd 0 bitcell
xw1c13 vdd vdd wl1 vdd 0 bitcell
xw1c14 vdd vdd wl1 vdd 0 bitcell
xw1c15 vdd vdd wl1 vdd 0 bitcell

* bitline and data-line precharge
xp1a vdd vdd pre_n vdd precharge
xp1b vdd vdd pre_n vdd precharge
xp1d vdd vdd pre_n vdd precharge
xp2a vdd vdd pre_n vdd precharge
xp2b vdd vdd pre_n vdd precharge
xp2d vdd vdd pre_n vdd precharge
xp3a vdd vdd pre_n vdd precharge
xp3b vdd vdd pre_n vdd precharge
xp3d vdd vdd pre_n vdd precharge
xp4a vdd vdd pre_n vdd precharge
xp4b vdd vdd pre_n vdd precharge
xp4d vdd vdd pre_n vdd precharge
xp5a vdd vdd pre_n vdd precharge
xp5b vdd vdd pre_n vdd precharge
xp5d vdd vdd pre_n vdd precharge
xp6a vdd vdd pre_n vdd precharge
xp6b vdd vdd pre_n vdd precharge
xp6d vdd vdd pre_n vdd precharge
xp7a vdd vdd pre_n vdd precharge
xp7b vdd vdd pre_n vdd precharge
xp7d vdd vdd pre_n vdd precharge

* mux legs
xm1a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm1b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg
xm2a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm2b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg
xm3a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm3b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg
xm4a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm4b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg
xm5a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm5b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg
xm6a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm6b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg
xm7a vdd vdd vdd vdd sel0 sel0_n vdd 0 mux_leg
xm7b vdd vdd vdd vdd sel1 sel1_n vdd 0 mux_leg

* gate area: latch tails (7 x 2 um), isolation pairs (7 x 2 x 1 um),
* latch-node precharge and equalize (7 x 1.26 um), write-driver stacks
* (7 x 2 x 2 um), each data input (inverter and stack, 2.42 and 0.84 um)
* and the output latches' reset (7 x 0.63 and 7 x 0.42 um)
xltail 0   sae     0   0   sky130_fd_pr__nfet_01v8 W=14   L=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
xliso  vdd iso     vdd vdd sky130_fd_pr__pfet_01v8 W=14   L=0.18 ad=4.06  as=4.06  pd=28.58 ps=28.58
xlpre  vdd pre_n   vdd vdd sky130_fd_pr__pfet_01v8 W=8.82 L=0.18 ad=2.558 as=2.558 pd=18.22 ps=18.22
xlwre  0   wre     0   0   sky130_fd_pr__nfet_01v8 W=28   L=0.15 ad=8.12  as=8.12  pd=56.58 ps=56.58
xld1n  0   dq1     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld1p  vdd dq1     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xld2n  0   dq2     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld2p  vdd dq2     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xld3n  0   dq3     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld3p  vdd dq3     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xld4n  0   dq4     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld4p  vdd dq4     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xld5n  0   dq5     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld5p  vdd dq5     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xld6n  0   dq6     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld6p  vdd dq6     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xld7n  0   dq7     0   0   sky130_fd_pr__nfet_01v8 W=2.42 L=0.15 ad=0.702 as=0.702 pd=5.42  ps=5.42
xld7p  vdd dq7     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xlrstn 0   rst_n_i 0   0   sky130_fd_pr__nfet_01v8 W=4.41 L=0.15 ad=1.28  as=1.28  pd=9.4   ps=9.4
xlrstp vdd rst_n_i vdd vdd sky130_fd_pr__pfet_01v8 W=2.94 L=0.18 ad=0.85  as=0.85  pd=6.46  ps=6.46

* the wiring of their slices, from the extracted slice
.include read_path.loads

* ----------------------------------------------------------------------
* Starting state
* ----------------------------------------------------------------------
* The checkerboard of the fast pattern on the two rows read: cell (r, c)
* holds (r + c) mod 2, so bit 0 reads 0 at A = 0 and 3 and 1 at A = 1
* and 2. The other rows of bit 0 hold the same pattern.

.ic v(xbit0.xslice.xcol_xc0_q)=0        v(xbit0.xslice.xcol_xc0_qb)={supply}
.ic v(xbit0.xslice.xcol_xc1_q)={supply} v(xbit0.xslice.xcol_xc1_qb)=0
.ic v(xbit0.xslice.xcol_xc2_q)=0        v(xbit0.xslice.xcol_xc2_qb)={supply}
.ic v(xbit0.xslice.xcol_xc3_q)={supply} v(xbit0.xslice.xcol_xc3_qb)=0
.ic v(xbit0.xslice.xcol_xc4_q)=0        v(xbit0.xslice.xcol_xc4_qb)={supply}
.ic v(xbit0.xslice.xcol_xc5_q)={supply} v(xbit0.xslice.xcol_xc5_qb)=0
.ic v(xbit0.xslice.xcol_xc6_q)=0        v(xbit0.xslice.xcol_xc6_qb)={supply}
.ic v(xbit0.xslice.xcol_xc7_q)={supply} v(xbit0.xslice.xcol_xc7_qb)=0
.ic v(xbit0.xslice.xcol_xc8_q)=0        v(xbit0.xslice.xcol_xc8_qb)={supply}
.ic v(xbit0.xslice.xcol_xc9_q)={supply} v(xbit0.xslice.xcol_xc9_qb)=0
.ic v(xbit0.xslice.xcol_xc10_q)=0        v(xbit0.xslice.xcol_xc10_qb)={supply}
.ic v(xbit0.xslice.xcol_xc11_q)={supply} v(xbit0.xslice.xcol_xc11_qb)=0
.ic v(xbit0.xslice.xcol_xc12_q)=0        v(xbit0.xslice.xcol_xc12_qb)={supply}
.ic v(xbit0.xslice.xcol_xc13_q)={supply} v(xbit0.xslice.xcol_xc13_qb)=0
.ic v(xbit0.xslice.xcol_xc14_q)=0        v(xbit0.xslice.xcol_xc14_qb)={supply}
.ic v(xbit0.xslice.xcol_xc15_q)={supply} v(xbit0.xslice.xcol_xc15_qb)=0
.ic v(xbit0.xnext.xc0.q)={supply}  v(xbit0.xnext.xc0.qb)=0
.ic v(xbit0.xnext.xc1.q)=0         v(xbit0.xnext.xc1.qb)={supply}
.ic v(xbit0.xnext.xc2.q)={supply}  v(xbit0.xnext.xc2.qb)=0
.ic v(xbit0.xnext.xc3.q)=0         v(xbit0.xnext.xc3.qb)={supply}
.ic v(xbit0.xnext.xc4.q)={supply}  v(xbit0.xnext.xc4.qb)=0
.ic v(xbit0.xnext.xc5.q)=0         v(xbit0.xnext.xc5.qb)={supply}
.ic v(xbit0.xnext.xc6.q)={supply}  v(xbit0.xnext.xc6.qb)=0
.ic v(xbit0.xnext.xc7.q)=0         v(xbit0.xnext.xc7.qb)={supply}
.ic v(xbit0.xnext.xc8.q)={supply}  v(xbit0.xnext.xc8.qb)=0
.ic v(xbit0.xnext.xc9.q)=0         v(xbit0.xnext.xc9.qb)={supply}
.ic v(xbit0.xnext.xc10.q)={supply} v(xbit0.xnext.xc10.qb)=0
.ic v(xbit0.xnext.xc11.q)=0        v(xbit0.xnext.xc11.qb)={supply}
.ic v(xbit0.xnext.xc12.q)={supply} v(xbit0.xnext.xc12.qb)=0
.ic v(xbit0.xnext.xc13.q)=0        v(xbit0.xnext.xc13.qb)={supply}
.ic v(xbit0.xnext.xc14.q)={supply} v(xbit0.xnext.xc14.qb)=0
.ic v(xbit0.xnext.xc15.q)=0        v(xbit0.xnext.xc15.qb)={supply}

* load cells: even columns as bit 0's own column, odd as its neighbour
.ic v(xw0c2.q)=0         v(xw0c2.qb)={supply}
.ic v(xw0c3.q)={supply}  v(xw0c3.qb)=0
.ic v(xw0c4.q)=0         v(xw0c4.qb)={supply}
.ic v(xw0c5.q)={supply}  v(xw0c5.qb)=0
.ic v(xw0c6.q)=0         v(xw0c6.qb)={supply}
.ic v(xw0c7.q)={supply}  v(xw0c7.qb)=0
.ic v(xw0c8.q)=0         v(xw0c8.qb)={supply}
.ic v(xw0c9.q)={supply}  v(xw0c9.qb)=0
.ic v(xw0c10.q)=0        v(xw0c10.qb)={supply}
.ic v(xw0c11.q)={supply} v(xw0c11.qb)=0
.ic v(xw0c12.q)=0        v(xw0c12.qb)={supply}
.ic v(xw0c13.q)={supply} v(xw0c13.qb)=0
.ic v(xw0c14.q)=0        v(xw0c14.qb)={supply}
.ic v(xw0c15.q)={supply} v(xw0c15.qb)=0
.ic v(xw1c2.q)={supply}  v(xw1c2.qb)=0
.ic v(xw1c3.q)=0         v(xw1c3.qb)={supply}
.ic v(xw1c4.q)={supply}  v(xw1c4.qb)=0
.ic v(xw1c5.q)=0         v(xw1c5.qb)={supply}
.ic v(xw1c6.q)={supply}  v(xw1c6.qb)=0
.ic v(xw1c7.q)=0         v(xw1c7.qb)={supply}
.ic v(xw1c8.q)={supply}  v(xw1c8.qb)=0
.ic v(xw1c9.q)=0         v(xw1c9.qb)={supply}
.ic v(xw1c10.q)={supply} v(xw1c10.qb)=0
.ic v(xw1c11.q)=0        v(xw1c11.qb)={supply}
.ic v(xw1c12.q)={supply} v(xw1c12.qb)=0
.ic v(xw1c13.q)=0        v(xw1c13.qb)={supply}
.ic v(xw1c14.q)={supply} v(xw1c14.qb)=0
.ic v(xw1c15.q)=0        v(xw1c15.qb)={supply}

* ----------------------------------------------------------------------
* Stimulus and measurement
* ----------------------------------------------------------------------

ehalf half 0 vdd 0 0.5

.include read_path.stim
.include read_path.control

.end
