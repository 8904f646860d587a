vasram standby leakage, clock stopped low
* ----------------------------------------------------------------------
* standby.sp  supply current with the clock stopped
* ----------------------------------------------------------------------

.param supply = {vdd}

.include "$ROOT/spice/sequencer_cosim.sp"
.include "$ROOT/spice/bit.sp"
.include "$ROOT/spice/array.sp"
.include "$ROOT/spice/vasram.sp"

.model sequencer_model d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=2.2n

* ----------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------

vsupply vdd  0 {supply}
vseqio  vdds 0 {supply}

xmacro clk rst_n ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+      trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+      vdd vdds 0 vasram supply={supply}

rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------
* A reset pulse clears the sequencer and DOUT, then every input but RST_N
* stays low.

vrst_n rst_n_src 0 pwl(0 0 2n 0 2.1n {supply})
rrst_n rst_n_src rst_n 100
vlow   low 0 0
rclk clk low 100
rce  ce  low 100
rwe  we  low 100
ra4  a4  low 100
ra3  a3  low 100
ra2  a2  low 100
ra1  a1  low 100
ra0  a0  low 100
rd7  d7  low 100
rd6  d6  low 100
rd5  d5  low 100
rd4  d4  low 100
rd3  d3  low 100
rd2  d2  low 100
rd1  d1  low 100
rd0  d0  low 100

cdout7 dout7 0 20f
cdout6 dout6 0 20f
cdout5 dout5 0 20f
cdout4 dout4 0 20f
cdout3 dout3 0 20f
cdout2 dout2 0 20f
cdout1 dout1 0 20f
cdout0 dout0 0 20f

.include "$ROOT/benches/pattern_fast.ic"

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
* The current is averaged over the last 10 ns of a 40 ns run, once every
* latch and cell has settled to a rail.

.tran 10p 40n 0 0.5n

.control
set num_threads=1
save i(vsupply) i(vseqio) v(dout0) v(xmacro.pre_n) v(xmacro.wl0)
run
meas tran array_a avg i(vsupply) from=30n to=40n
meas tran seqio_a avg i(vseqio) from=30n to=40n
let leakage_ua = -1e6 * (array_a + seqio_a)
let seq_io_ua  = -1e6 * seqio_a
print leakage_ua
print seq_io_ua
.endc

.end
