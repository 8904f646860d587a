vasram pattern, low-voltage mode at 25 MHz
* ----------------------------------------------------------------------
* pattern_lv.sp  inverse checkerboard write and read, low-voltage mode
* ----------------------------------------------------------------------

.param supply = {vdd_lv}

.include "$ROOT/spice/sequencer_cosim.sp"
.include "$ROOT/spice/bit.sp"
.include "$ROOT/spice/array.sp"
.include "$ROOT/spice/vasram.sp"

* output delay: the routed sequencer's clock to output at ss_n40C_1v40 with
* the 5% derate (3.70 ns, flow), rounded up, and used at every corner
.model sequencer_model d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=3.8n

* ----------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------

vsupply vdd  0 {supply}
vseqio  vdds 0 {supply}

xmacro clk rst_n ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+      trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+      vdd vdds 0 vasram supply={supply}

* trim code 0, the lowest that gives 130 mV on both legs of the extracted
* slice at ss, -40 C and 85 C (trim_search)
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

.include "$ROOT/benches/pattern_lv.stim"
.include "$ROOT/benches/pattern_lv.ic"

.tran 10p 2940n 0 2n

.include "$ROOT/benches/pattern_probe.inc"
.include "$ROOT/benches/pattern_lv.win"
.include "$ROOT/benches/pattern_wave.inc"

.end
