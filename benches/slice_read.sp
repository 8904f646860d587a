Slice read through both mux legs
* ----------------------------------------------------------------------
* slice_read.sp  four reads of the slice, a 0 and a 1 through each leg
* ----------------------------------------------------------------------
* The slice (drawn column, both mux legs, data-line precharge, sense
* amplifier, write driver) reads through leg 0 from its own column and
* through leg 1 from the neighbouring column, a schematic column on
* BLN/BLBN. Around it sit the macro's own periphery: the timing block,
* replica_wl, sae_delay with TRIM through 10 kohm, col_select, both
* predecoders and all sixteen wl_drivers, and the output latch with 20 fF
* on DOUT. The other seven bits and the other fourteen columns are there
* as loads only: 28 bitcells on the two wordlines that are read, the
* precharge devices and mux legs of seven bits, and gate area for their
* latch tails, isolation pairs, latch-node precharge and write drivers.
*
* Four cycles read A = 0, 1, 3, 2 (row 0 leg 0, row 0 leg 1, row 1 leg 1,
* row 1 leg 0), whose cells hold 0, 1, 0, 1 (checkerboard), so DOUT,
* which starts at 1, moves in every read. The other cells of each column
* start at the complement of the first value read from that column.
*
* split_mv is the smallest data-line split, in the direction of the value
* read, when SAE crosses half the supply, over the four reads; each read's
* split is printed as well, and read_errors counts DOUT values that are
* wrong at the end of each cycle's high phase. sae_ns and access_ns are the
* latest SAE (half supply) and DOUT (half supply, 20 fF) of the four reads,
* from the clock's rise; the clock itself is not simulated, so both leave
* out the clock receiver's own delay, which t_seq stands in for. The
* latch nodes are judged as the tail starts, when SAE passes 0.5 V:
* tail_split_mv and latch_split_mv are the data-line split and Q - Q_N
* then, signed like split_mv, and latch_ratio_pct the smallest ratio of
* the two. iso_lag_ps runs from SAE at half the supply to ISO at the
* supply less 0.45 V, the time through which the data lines still feed
* the latch.
*
* The sequencer is not simulated: its registered outputs are ideal edges
* of 100 ps (the bridges' edge) at each clock edge plus t_seq (the d_cosim
* delay of the mode's pattern bench, 2.2 or 3.8 ns, and the clock
* receiver), each through a copy of seq_io's two-inverter buffer. lv selects the mode: 0 runs from vdd with a 10 ns
* clock period (fast mode), 1 from vdd_lv with 40 ns (low-voltage mode).
* --at vdd=... --at t_period=... set supply and period directly with lv = 0.
* trim is the TRIM code, by default 0, the code that both pattern benches
* use (the lowest that the trim search found in either mode).

.param lv       = 0
.param v_fast   = {vdd}
.param v_lv     = {vdd_lv}
.param supply   = {lv > 0.5 ? v_lv : v_fast}
.param trim     = 0
.param code     = {trim}
.param t_period = {lv > 0.5 ? 40n : 10n}
.param cycle    = {t_period}
.param t_seq    = {lv > 0.5 ? 3.85n : 2.25n}
.param t_edge   = 100p
.param t0       = 1n
.param t_stop   = {t0 + 4 * cycle}

* TRIM bits
.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* ----------------------------------------------------------------------
* Supply, TRIM and the sequencer's outputs
* ----------------------------------------------------------------------

vsupply vdd 0 {supply}

vtrim2 trim2_rail 0 {bit2 * supply}
vtrim1 trim1_rail 0 {bit1 * supply}
vtrim0 trim0_rail 0 {bit0 * supply}
rtrim2 trim2_rail trim2 10k
rtrim1 trim1_rail trim1 10k
rtrim0 trim0_rail trim0 10k

* PRE_N, WL_EN and RD_EN: one read strobe, high through each high phase
vstrobe strobe_s 0 pwl(0 0
+ {t0 + 0 * cycle + t_seq} 0
+ {t0 + 0 * cycle + t_seq + t_edge} {supply}
+ {t0 + 0 * cycle + cycle / 2 + t_seq} {supply}
+ {t0 + 0 * cycle + cycle / 2 + t_seq + t_edge} 0
+ {t0 + 1 * cycle + t_seq} 0
+ {t0 + 1 * cycle + t_seq + t_edge} {supply}
+ {t0 + 1 * cycle + cycle / 2 + t_seq} {supply}
+ {t0 + 1 * cycle + cycle / 2 + t_seq + t_edge} 0
+ {t0 + 2 * cycle + t_seq} 0
+ {t0 + 2 * cycle + t_seq + t_edge} {supply}
+ {t0 + 2 * cycle + cycle / 2 + t_seq} {supply}
+ {t0 + 2 * cycle + cycle / 2 + t_seq + t_edge} 0
+ {t0 + 3 * cycle + t_seq} 0
+ {t0 + 3 * cycle + t_seq + t_edge} {supply}
+ {t0 + 3 * cycle + cycle / 2 + t_seq} {supply}
+ {t0 + 3 * cycle + cycle / 2 + t_seq + t_edge} 0
+ )

* A0: 0 1 1 0
va0_s a0_s 0 pwl(0 {0 * supply}
+ {t0 + 1 * cycle + t_seq} {0 * supply} {t0 + 1 * cycle + t_seq + t_edge} {1 * supply}
+ {t0 + 3 * cycle + t_seq} {1 * supply} {t0 + 3 * cycle + t_seq + t_edge} {0 * supply}
+ )
* A1: 0 0 1 1
va1_s a1_s 0 pwl(0 {0 * supply}
+ {t0 + 2 * cycle + t_seq} {0 * supply} {t0 + 2 * cycle + t_seq + t_edge} {1 * supply}
+ )
vlow    low 0 0

* seq_io's buffer (seq_io_buffer is not a listed cell), one per output
xpre_n_q1n pre_n_q_m strobe_s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_n_q1p pre_n_q_m strobe_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre_n_q2n pre_n_q pre_n_q_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_n_q2p pre_n_q pre_n_q_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl_en_q1n wl_en_q_m strobe_s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwl_en_q1p wl_en_q_m strobe_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwl_en_q2n wl_en_q wl_en_q_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwl_en_q2p wl_en_q wl_en_q_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd_en_q1n rd_en_q_m strobe_s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrd_en_q1p rd_en_q_m strobe_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrd_en_q2n rd_en_q rd_en_q_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd_en_q2p rd_en_q rd_en_q_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaq01n    aq0_m a0_s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaq01p    aq0_m a0_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaq02n    aq0 aq0_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaq02p    aq0 aq0_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaq11n    aq1_m a1_s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaq11p    aq1_m a1_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaq12n    aq1 aq1_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaq12p    aq1 aq1_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaq21n    aq2_m low 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaq21p    aq2_m low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaq22n    aq2 aq2_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaq22p    aq2 aq2_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaq31n    aq3_m low 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaq31p    aq3_m low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaq32n    aq3 aq3_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaq32p    aq3 aq3_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaq41n    aq4_m low 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaq41p    aq4_m low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaq42n    aq4 aq4_m 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaq42p    aq4 aq4_m vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwr_en  wr_en_q 0 1

* ----------------------------------------------------------------------
* Timing, replica wordline, sense-enable chain, column select, decoder
* ----------------------------------------------------------------------

xtim wl_en_q wr_en_q pre_n_q sae_n fire_n rwl wle ren wre iso pre_n vdd 0 timing
xrwl ren rwl vdd 0 replica_wl
xsae rwl trim2 trim1 trim0 rd_en_q sae sae_n fire_n row_end vdd 0 sae_delay
xcol aq0 sel0 sel0_n sel1 sel1_n vdd 0 col_select

xpda aq1 aq2 wle pa3 pa2 pa1 pa0 vdd 0 predecoder
xpdb aq3 aq4 wle row_end pb3 pb2 pb1 pb0 vdd 0 predecoder_end

xwl0   pa0 pb0 wl0 vdd 0 wl_driver
xwl1   pa1 pb0 wl1 vdd 0 wl_driver
xwl2   pa2 pb0 wl2 vdd 0 wl_driver
xwl3   pa3 pb0 wl3 vdd 0 wl_driver
xwl4   pa0 pb1 wl4 vdd 0 wl_driver
xwl5   pa1 pb1 wl5 vdd 0 wl_driver
xwl6   pa2 pb1 wl6 vdd 0 wl_driver
xwl7   pa3 pb1 wl7 vdd 0 wl_driver
xwl8   pa0 pb2 wl8 vdd 0 wl_driver
xwl9   pa1 pb2 wl9 vdd 0 wl_driver
xwl10  pa2 pb2 wl10 vdd 0 wl_driver
xwl11  pa3 pb2 wl11 vdd 0 wl_driver
xwl12  pa0 pb3 wl12 vdd 0 wl_driver
xwl13  pa1 pb3 wl13 vdd 0 wl_driver
xwl14  pa2 pb3 wl14 vdd 0 wl_driver
xwl15  pa3 pb3 wl15 vdd 0 wl_driver

* ----------------------------------------------------------------------
* Slice, neighbouring column and output latch
* ----------------------------------------------------------------------

* the neighbouring column is no listed cell, so its file is included here
.include "$ROOT/spice/neighbour_column.sp"

xslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      bl blb bln blbn pre_n sel0 sel0_n sel1 sel1_n sae iso wre low q q_n
+      vdd 0 slice
xnext  bln blbn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+      wl14 wl15 pre_n vdd 0 neighbour_column

xout   q q_n vdd dout vdd 0 dout_latch
cdout  dout 0 20f

* ----------------------------------------------------------------------
* Loads of the rest of the macro
* ----------------------------------------------------------------------
* the other fourteen columns' cells on the two wordlines read, bitlines at
* the precharge level
xw0c2   vdd vdd wl0 vdd 0 bitcell
xw0c3   vdd vdd wl0 vdd 0 bitcell
xw0c4   vdd vdd wl0 vdd 0 bitcell
xw0c5   vdd vdd wl0 vdd 0 bitcell
xw0c6   vdd vdd wl0 vdd 0 bitcell
xw0c7   vdd vdd wl0 vdd 0 bitcell
xw0c8   vdd vdd wl0 vdd 0 bitcell
xw0c9   vdd vdd wl0 vdd 0 bitcell
xw0c10  vdd vdd wl0 vdd 0 bitcell
xw0c11  vdd vdd wl0 vdd 0 bitcell
xw0c12  vdd vdd wl0 vdd 0 bitcell
xw0c13  vdd vdd wl0 vdd 0 bitcell
xw0c14  vdd vdd wl0 vdd 0 bitcell
xw0c15  vdd vdd wl0 vdd 0 bitcell
xw1c2   vdd vdd wl1 vdd 0 bitcell
xw1c3   vdd vdd wl1 vdd 0 bitcell
xw1c4   vdd vdd wl1 vdd 0 bitcell
xw1c5   vdd vdd wl1 vdd 0 bitcell
xw1c6   vdd vdd wl1 vdd 0 bitcell
xw1c7   vdd vdd wl1 vdd 0 bitcell
xw1c8   vdd vdd wl1 vdd 0 bitcell
xw1c9   vdd vdd wl1 vdd 0 bitcell
xw1c10  vdd vdd wl1 vdd 0 bitcell
xw1c11  vdd vdd wl1 vdd 0 bitcell
xw1c12  vdd vdd wl1 vdd 0 bitcell
xw1c13  vdd vdd wl1 vdd 0 bitcell
xw1c14  vdd vdd wl1 vdd 0 bitcell
xw1c15  vdd vdd wl1 vdd 0 bitcell

* the other seven bits: two bitline precharges and the data-line precharge
* each, and two mux legs each, with their lines at the precharge level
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

* the other seven sense amplifiers and write drivers, as gate area: tails
* (7 x 2 um), isolation pairs (7 x 2 x 1 um), latch-node precharge and
* equalize (7 x 1.26 um), write-driver stacks (7 x 2 x 2 um)
xltail    0 sae 0 0 sky130_fd_pr__nfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xliso     vdd iso vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.18 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlpre     vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=8.82 L=0.18 ad=2.558 as=2.558 pd=18.22 ps=18.22
xlwre     0 wre 0 0 sky130_fd_pr__nfet_01v8 W=28 L=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ----------------------------------------------------------------------
* Starting state
* ----------------------------------------------------------------------
* Read cells: column 0 row 0 holds 0, row 1 holds 1; column 1 row 0 holds
* 1, row 1 holds 0. The other cells of column 0 hold 1 and those of column
* 1 hold 0. The load cells hold 0. DOUT starts at 1.

.ic v(xslice.xcol_xc0_q)=0 v(xslice.xcol_xc0_qb)={supply}
.ic v(xslice.xcol_xc1_q)={supply} v(xslice.xcol_xc1_qb)=0
.ic v(xslice.xcol_xc2_q)={supply} v(xslice.xcol_xc2_qb)=0
.ic v(xslice.xcol_xc3_q)={supply} v(xslice.xcol_xc3_qb)=0
.ic v(xslice.xcol_xc4_q)={supply} v(xslice.xcol_xc4_qb)=0
.ic v(xslice.xcol_xc5_q)={supply} v(xslice.xcol_xc5_qb)=0
.ic v(xslice.xcol_xc6_q)={supply} v(xslice.xcol_xc6_qb)=0
.ic v(xslice.xcol_xc7_q)={supply} v(xslice.xcol_xc7_qb)=0
.ic v(xslice.xcol_xc8_q)={supply} v(xslice.xcol_xc8_qb)=0
.ic v(xslice.xcol_xc9_q)={supply} v(xslice.xcol_xc9_qb)=0
.ic v(xslice.xcol_xc10_q)={supply} v(xslice.xcol_xc10_qb)=0
.ic v(xslice.xcol_xc11_q)={supply} v(xslice.xcol_xc11_qb)=0
.ic v(xslice.xcol_xc12_q)={supply} v(xslice.xcol_xc12_qb)=0
.ic v(xslice.xcol_xc13_q)={supply} v(xslice.xcol_xc13_qb)=0
.ic v(xslice.xcol_xc14_q)={supply} v(xslice.xcol_xc14_qb)=0
.ic v(xslice.xcol_xc15_q)={supply} v(xslice.xcol_xc15_qb)=0
.ic v(xnext.xc0.q)={supply} v(xnext.xc0.qb)=0
.ic v(xnext.xc1.q)=0 v(xnext.xc1.qb)={supply}
.ic v(xnext.xc2.q)=0 v(xnext.xc2.qb)={supply}
.ic v(xnext.xc3.q)=0 v(xnext.xc3.qb)={supply}
.ic v(xnext.xc4.q)=0 v(xnext.xc4.qb)={supply}
.ic v(xnext.xc5.q)=0 v(xnext.xc5.qb)={supply}
.ic v(xnext.xc6.q)=0 v(xnext.xc6.qb)={supply}
.ic v(xnext.xc7.q)=0 v(xnext.xc7.qb)={supply}
.ic v(xnext.xc8.q)=0 v(xnext.xc8.qb)={supply}
.ic v(xnext.xc9.q)=0 v(xnext.xc9.qb)={supply}
.ic v(xnext.xc10.q)=0 v(xnext.xc10.qb)={supply}
.ic v(xnext.xc11.q)=0 v(xnext.xc11.qb)={supply}
.ic v(xnext.xc12.q)=0 v(xnext.xc12.qb)={supply}
.ic v(xnext.xc13.q)=0 v(xnext.xc13.qb)={supply}
.ic v(xnext.xc14.q)=0 v(xnext.xc14.qb)={supply}
.ic v(xnext.xc15.q)=0 v(xnext.xc15.qb)={supply}
.ic v(xw0c2.q)=0 v(xw0c2.qb)={supply}
.ic v(xw0c3.q)=0 v(xw0c3.qb)={supply}
.ic v(xw0c4.q)=0 v(xw0c4.qb)={supply}
.ic v(xw0c5.q)=0 v(xw0c5.qb)={supply}
.ic v(xw0c6.q)=0 v(xw0c6.qb)={supply}
.ic v(xw0c7.q)=0 v(xw0c7.qb)={supply}
.ic v(xw0c8.q)=0 v(xw0c8.qb)={supply}
.ic v(xw0c9.q)=0 v(xw0c9.qb)={supply}
.ic v(xw0c10.q)=0 v(xw0c10.qb)={supply}
.ic v(xw0c11.q)=0 v(xw0c11.qb)={supply}
.ic v(xw0c12.q)=0 v(xw0c12.qb)={supply}
.ic v(xw0c13.q)=0 v(xw0c13.qb)={supply}
.ic v(xw0c14.q)=0 v(xw0c14.qb)={supply}
.ic v(xw0c15.q)=0 v(xw0c15.qb)={supply}
.ic v(xw1c2.q)=0 v(xw1c2.qb)={supply}
.ic v(xw1c3.q)=0 v(xw1c3.qb)={supply}
.ic v(xw1c4.q)=0 v(xw1c4.qb)={supply}
.ic v(xw1c5.q)=0 v(xw1c5.qb)={supply}
.ic v(xw1c6.q)=0 v(xw1c6.qb)={supply}
.ic v(xw1c7.q)=0 v(xw1c7.qb)={supply}
.ic v(xw1c8.q)=0 v(xw1c8.qb)={supply}
.ic v(xw1c9.q)=0 v(xw1c9.qb)={supply}
.ic v(xw1c10.q)=0 v(xw1c10.qb)={supply}
.ic v(xw1c11.q)=0 v(xw1c11.qb)={supply}
.ic v(xw1c12.q)=0 v(xw1c12.qb)={supply}
.ic v(xw1c13.q)=0 v(xw1c13.qb)={supply}
.ic v(xw1c14.q)=0 v(xw1c14.qb)={supply}
.ic v(xw1c15.q)=0 v(xw1c15.qb)={supply}
.ic v(xout.x)={supply} v(xout.y)=0

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------

bsplit  line_split 0 v = v(xslice.dl) - v(xslice.dlb)
ehalf   half 0 vdd 0 0.5
* clock period and start in ns, for the control block
vcyc    cycle_ns 0 {cycle * 1e9}
vstart  start_ns 0 {t0 * 1e9}

.tran 10p {t_stop} 0 50p

.control
set num_threads=1
save v(line_split) v(half) v(sae) v(dout) v(vdd) v(cycle_ns) v(start_ns) v(q) v(q_n) v(iso)
run

let cyc   = 1e-9 * v(cycle_ns)[0]
let start = 1e-9 * v(start_ns)[0]
let vhalf = v(half)[0]

* split at SAE, signed so that the value read gives a positive split
meas tran s0 find v(line_split) when v(sae)=v(half) rise=1
meas tran s1 find v(line_split) when v(sae)=v(half) rise=2
meas tran s2 find v(line_split) when v(sae)=v(half) rise=3
meas tran s3 find v(line_split) when v(sae)=v(half) rise=4
let split_leg0_0_mv = -1000 * s0
let split_leg1_1_mv =  1000 * s1
let split_leg1_0_mv = -1000 * s2
let split_leg0_1_mv =  1000 * s3
let split_mv = split_leg0_0_mv
if split_leg1_1_mv lt split_mv
  let split_mv = split_leg1_1_mv
end
if split_leg1_0_mv lt split_mv
  let split_mv = split_leg1_0_mv
end
if split_leg0_1_mv lt split_mv
  let split_mv = split_leg0_1_mv
end

* DOUT at the end of each high phase: 0, 1, 0, 1
let t_end0 = start + 0.5 * cyc
let t_end1 = start + 1.5 * cyc
let t_end2 = start + 2.5 * cyc
let t_end3 = start + 3.5 * cyc
set te0 = "$&t_end0"
set te1 = "$&t_end1"
set te2 = "$&t_end2"
set te3 = "$&t_end3"
meas tran d0 find v(dout) at=$te0
meas tran d1 find v(dout) at=$te1
meas tran d2 find v(dout) at=$te2
meas tran d3 find v(dout) at=$te3
let read_errors = (d0 gt vhalf) + (d1 lt vhalf) + (d2 gt vhalf) + (d3 lt vhalf)

* SAE and DOUT from each clock rise, the latest of the four reads
meas tran e0 when v(sae)=v(half) rise=1
meas tran e1 when v(sae)=v(half) rise=2
meas tran e2 when v(sae)=v(half) rise=3
meas tran e3 when v(sae)=v(half) rise=4
meas tran o0 when v(dout)=v(half) fall=1
meas tran o1 when v(dout)=v(half) rise=1
meas tran o2 when v(dout)=v(half) fall=2
meas tran o3 when v(dout)=v(half) rise=2
let sae_ns = 1e9 * (e0 - start)
if 1e9 * (e1 - start - cyc) gt sae_ns
  let sae_ns = 1e9 * (e1 - start - cyc)
end
if 1e9 * (e2 - start - 2 * cyc) gt sae_ns
  let sae_ns = 1e9 * (e2 - start - 2 * cyc)
end
if 1e9 * (e3 - start - 3 * cyc) gt sae_ns
  let sae_ns = 1e9 * (e3 - start - 3 * cyc)
end
let access_ns = 1e9 * (o0 - start)
if 1e9 * (o1 - start - cyc) gt access_ns
  let access_ns = 1e9 * (o1 - start - cyc)
end
if 1e9 * (o2 - start - 2 * cyc) gt access_ns
  let access_ns = 1e9 * (o2 - start - 2 * cyc)
end
if 1e9 * (o3 - start - 3 * cyc) gt access_ns
  let access_ns = 1e9 * (o3 - start - 3 * cyc)
end

print split_mv
print split_leg0_0_mv
print split_leg0_1_mv
print split_leg1_0_mv
print split_leg1_1_mv
print read_errors
print sae_ns
print access_ns

* ----------------------------------------------------------------------
* Reads of 0 and of 1, and the latch nodes as the tail starts
* ----------------------------------------------------------------------
* These come after the figures above so that signoff's one-line summary,
* which shows only its first thirty values, still holds read_errors and
* access_ns.

let split_0_mv = split_leg0_0_mv
if split_leg1_0_mv lt split_0_mv
  let split_0_mv = split_leg1_0_mv
end
let split_1_mv = split_leg1_1_mv
if split_leg0_1_mv lt split_1_mv
  let split_1_mv = split_leg0_1_mv
end
print split_0_mv
print split_1_mv

* data-line and latch-node splits when SAE passes 0.5 V, signed like split_mv
let latch_node_split = v(q) - v(q_n)
meas tran l0 find v(line_split) when v(sae)=0.5 rise=1
meas tran l1 find v(line_split) when v(sae)=0.5 rise=2
meas tran l2 find v(line_split) when v(sae)=0.5 rise=3
meas tran l3 find v(line_split) when v(sae)=0.5 rise=4
meas tran n0 find latch_node_split when v(sae)=0.5 rise=1
meas tran n1 find latch_node_split when v(sae)=0.5 rise=2
meas tran n2 find latch_node_split when v(sae)=0.5 rise=3
meas tran n3 find latch_node_split when v(sae)=0.5 rise=4
let tail_leg0_0_mv  = -1000 * l0
let tail_leg1_1_mv  =  1000 * l1
let tail_leg1_0_mv  = -1000 * l2
let tail_leg0_1_mv  =  1000 * l3
let latch_leg0_0_mv = -1000 * n0
let latch_leg1_1_mv =  1000 * n1
let latch_leg1_0_mv = -1000 * n2
let latch_leg0_1_mv =  1000 * n3

let tail_split_mv = tail_leg0_0_mv
if tail_leg1_1_mv lt tail_split_mv
  let tail_split_mv = tail_leg1_1_mv
end
if tail_leg1_0_mv lt tail_split_mv
  let tail_split_mv = tail_leg1_0_mv
end
if tail_leg0_1_mv lt tail_split_mv
  let tail_split_mv = tail_leg0_1_mv
end
let latch_split_mv = latch_leg0_0_mv
if latch_leg1_1_mv lt latch_split_mv
  let latch_split_mv = latch_leg1_1_mv
end
if latch_leg1_0_mv lt latch_split_mv
  let latch_split_mv = latch_leg1_0_mv
end
if latch_leg0_1_mv lt latch_split_mv
  let latch_split_mv = latch_leg0_1_mv
end
print tail_split_mv
print latch_split_mv
print latch_leg0_0_mv
print latch_leg0_1_mv
print latch_leg1_0_mv
print latch_leg1_1_mv

* A ratio means nothing while the data lines lean the wrong way, so it is
* printed only when every read's data-line split is positive.
if tail_split_mv gt 0
  let latch_ratio_pct = 100 * latch_leg0_0_mv / tail_leg0_0_mv
  if 100 * latch_leg1_1_mv / tail_leg1_1_mv lt latch_ratio_pct
    let latch_ratio_pct = 100 * latch_leg1_1_mv / tail_leg1_1_mv
  end
  if 100 * latch_leg1_0_mv / tail_leg1_0_mv lt latch_ratio_pct
    let latch_ratio_pct = 100 * latch_leg1_0_mv / tail_leg1_0_mv
  end
  if 100 * latch_leg0_1_mv / tail_leg0_1_mv lt latch_ratio_pct
    let latch_ratio_pct = 100 * latch_leg0_1_mv / tail_leg0_1_mv
  end
  print latch_ratio_pct
end

* Overlap of ISO and SAE: from SAE at half the supply to ISO at the
* supply less 0.45 V, where the isolation devices are off, the latest of
* the four reads. The data lines feed the latch through that time.
let iso_off = v(vdd)[0] - 0.45
meas tran g0 when v(iso)=iso_off rise=1
meas tran g1 when v(iso)=iso_off rise=2
meas tran g2 when v(iso)=iso_off rise=3
meas tran g3 when v(iso)=iso_off rise=4
let iso_lag_ps = 1e12 * (g0 - e0)
if 1e12 * (g1 - e1) gt iso_lag_ps
  let iso_lag_ps = 1e12 * (g1 - e1)
end
if 1e12 * (g2 - e2) gt iso_lag_ps
  let iso_lag_ps = 1e12 * (g2 - e2)
end
if 1e12 * (g3 - e3) gt iso_lag_ps
  let iso_lag_ps = 1e12 * (g3 - e3)
end
print iso_lag_ps
.endc

.end
