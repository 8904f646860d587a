vasram sequencer bridge levels against the running supply
* ----------------------------------------------------------------------
* bridges.sp  co-simulation bridge thresholds and output levels
* ----------------------------------------------------------------------
* CLK ramps up and down over 20 ns each way with CE high and WE low, so a
* read strobe starts where the rising ramp passes the high threshold and
* ends where the falling ramp passes the low one.

.param supply = {vdd}

.include "$ROOT/spice/sequencer_cosim.sp"

.model sequencer_model d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=0.8n

vclk clk 0 pwl(0 0 5n 0 25n {supply} 35n {supply} 55n 0 60n 0)
vrst rst_n 0 pwl(0 0 2n 0 2.1n {supply})
vce  ce 0 {supply}
vlow low 0 0
vref ref 0 {supply}
vhalf half 0 {supply/2}

xseq clk rst_n ce low low low low low low low low low low low low low low
+    pre_n wl_en rd_en wr_en aq4 aq3 aq2 aq1 aq0 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+    sequencer_cosim supply={supply}

.tran 10p 60n 0 0.1n

.control
set num_threads=1
run

* the output edge is centred 0.8 ns plus half of 100 ps after the input
meas tran rise_at when v(rd_en)=v(half) rise=1
meas tran fall_at when v(rd_en)=v(half) fall=1
meas tran high_v  avg v(rd_en) from=20n to=30n
meas tran low_v   avg v(rd_en) from=0n to=4n
meas tran level   avg v(ref) from=0n to=4n
let rise_threshold_pct = 100 * (rise_at - 0.85e-9 - 5e-9) / 20e-9
let fall_threshold_pct = 100 * (1 - (fall_at - 0.85e-9 - 35e-9) / 20e-9)
let high_error_mv = 1e3 * abs(high_v - level)
let low_error_mv  = 1e3 * abs(low_v)
print rise_threshold_pct
print fall_threshold_pct
print high_error_mv
print low_error_mv
.endc

.end
