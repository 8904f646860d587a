vasram reset between accesses, fast mode at 100 MHz
* ----------------------------------------------------------------------
* pattern_reset.sp  reset after an odd number of accesses, late clears
* ----------------------------------------------------------------------

.param supply = {vdd}

.include "$ROOT/benches/sequencer_skew_cosim.sp"
.include "$ROOT/spice/bit.sp"
.include "$ROOT/spice/array.sp"
.include "$ROOT/spice/vasram.sp"

* output delay as in pattern_fast
.model sequencer_model d_cosim simulation="$ROOT/build/rtl_skew/sequencer_skew_cosim.so" delay=2.2n

* The falling-edge flops are cleared 1.26 ns after the others: the routed
* sequencer's skew between the clears at ss_n40C_1v60 with the 5% derate
* (1.255 ns, flow, clear_skew_slow_ns), rounded up, at every corner.
.model sequencer_clear_delay d_buffer rise_delay=1.26n fall_delay=1.26n input_load=1f

* ----------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------

vsupply vdd  0 {supply}
vseqio  vdds 0 {supply}

xmacro clk rst_n ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+      trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+      vdd vdds 0 vasram supply={supply}

* trim code 0, as in pattern_fast
rtrim2 trim2 0   10k
rtrim1 trim1 0   10k
rtrim0 trim0 0   10k

cdout7 dout7 0 20f
cdout6 dout6 0 20f
cdout5 dout5 0 20f
cdout4 dout4 0 20f
cdout3 dout3 0 20f
cdout2 dout2 0 20f
cdout1 dout1 0 20f
cdout0 dout0 0 20f

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------

.include "$ROOT/benches/pattern_reset.stim"
.include "$ROOT/benches/pattern_reset.ic"

.tran 10p 85n 0 2n

.include "$ROOT/benches/pattern_probe.inc"
.include "$ROOT/benches/pattern_reset.win"
.include "$ROOT/benches/pattern_wave.inc"

.end
