Sense-enable chain under a TRIM step after a read
* ----------------------------------------------------------------------
* trim_step.sp  SAE stays low when TRIM steps while the chain still walks
* ----------------------------------------------------------------------
* Design review R7. A low-voltage read (25 MHz, 20 ns high phase) ends at
* the clock's fall: RD_EN, WL_EN and the precharge request fall one
* sequencer delay later, the replica wordline falls through the timing
* block and replica_wl, and the falling edge walks the chain. TRIM steps
* from t_from to t_to at CLK fall plus 2.2 ns, through 10 kohm from each
* pin's rail. sae_peak_pct is the highest SAE after RD_EN has fallen, as a
* share of the supply, counted as a rise above the lowest level SAE has
* reached since it passed half the supply on its way down (see the
* measurement below). At ss, 1.40 V, -40 C SAE takes about 1.4 ns to fall
* after RD_EN, so the step lands on SAE's falling edge as well as on the
* walking chain.
*
* The sequencer is not simulated: its outputs are ideal edges of 100 ps
* (the bridges' edge) at each clock edge plus t_seq, each through the
* seq_io buffer. Every block here hangs off those strobes, so t_seq only
* places the read in time, and the TRIM steps are timed against it: with
* t_seq at 0.85 ns they land from 1.35 ns before to 3.75 ns after the
* strobe falls. The sequencer's longer output delay in the pattern
* benches (3.8 ns in the low-voltage mode) moves every event of a read
* later by the same time, so the steps are meant against the strobe's
* fall, as placed here.

.param supply  = {vdd_lv}
.param t_seq   = 0.85n
.param t_edge  = 100p
.param t_rise  = 1n
.param t_high  = 20n
.param t_fall  = {t_rise + t_high}
* the step's delay from the clock's fall (--at t_after=3.4e-9 moves it)
.param t_after = 2.2n
.param t_delay = {t_after}
.param t_step  = {t_fall + t_delay}
.param t_stop  = {t_fall + 10n}

* TRIM codes before and after the step, bit by bit (2 to 7)
.param from2 = 0
.param from1 = 1
.param from0 = 0
.param to2   = 1
.param to1   = 1
.param to0   = 1

* ----------------------------------------------------------------------
* Supply and sequencer outputs
* ----------------------------------------------------------------------

vsupply vdd 0 {supply}
vlow    low 0 0

vstrobe strobe_s 0 pwl(0 0 {t_rise + t_seq} 0 {t_rise + t_seq + t_edge} {supply}
+                      {t_fall + t_seq} {supply} {t_fall + t_seq + t_edge} 0)

* PRE_N, WL_EN and RD_EN all follow the read strobe, each through a copy
* of seq_io's two-inverter buffer (seq_io_buffer is not a listed cell);
* WR_EN stays low
xpre1n pre_m   strobe_s 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre1p pre_m   strobe_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre2n pre_n_q pre_m    0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpre2p pre_n_q pre_m    vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
xwle1n wle_m   strobe_s 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwle1p wle_m   strobe_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwle2n wl_en_q wle_m    0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xwle2p wl_en_q wle_m    vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
xrde1n rde_m   strobe_s 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrde1p rde_m   strobe_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrde2n rd_en_q rde_m    0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrde2p rd_en_q rde_m    vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
rwr_en wr_en_q 0 1

* ----------------------------------------------------------------------
* TRIM pins, each through 10 kohm from its rail
* ----------------------------------------------------------------------

vtrim2 trim2_rail 0 pwl(0 {from2 * supply} {t_step} {from2 * supply} {t_step + t_edge} {to2 * supply})
vtrim1 trim1_rail 0 pwl(0 {from1 * supply} {t_step} {from1 * supply} {t_step + t_edge} {to1 * supply})
vtrim0 trim0_rail 0 pwl(0 {from0 * supply} {t_step} {from0 * supply} {t_step + t_edge} {to0 * supply})
rtrim2 trim2_rail trim2 10k
rtrim1 trim1_rail trim1 10k
rtrim0 trim0_rail trim0 10k

* ----------------------------------------------------------------------
* Timing block, replica wordline and the chain
* ----------------------------------------------------------------------

xtim wl_en_q wr_en_q pre_n_q sae_n fire_n rwl wle ren wre iso pre_n vdd 0 timing
xrwl ren rwl vdd 0 replica_wl
xsae rwl trim2 trim1 trim0 rd_en_q sae sae_n fire_n row_end vdd 0 sae_delay

* ----------------------------------------------------------------------
* Loads of the eight bits and the decoder, as gate area
* ----------------------------------------------------------------------
* SAE: eight latch tails of 2 um. ISO: eight isolation pairs of 1 um.
* PRE_N: about 70 um of precharge and latch-node PMOS. WLE: the enables of
* eight predecoder NAND3s (PMOS 0.84, NMOS 1.26). ROW_END: the B predecoder's
* NOR outputs (NMOS 4 x 2.0, shared PMOS 4.0).

xltail 0   sae   0   0   sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xliso  vdd iso   vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlpre  vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.18 ad=20.3 as=20.3 pd=140.6 ps=140.6
xlwlen 0   wle   0   0   sky130_fd_pr__nfet_01v8 W=10.08 L=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xlwlep vdd wle   vdd vdd sky130_fd_pr__pfet_01v8 W=6.72  L=0.18 ad=1.95 as=1.95 pd=14.02 ps=14.02
xlendn 0   row_end 0   0   sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlendp vdd row_end vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------

ehalf half 0 vdd 0 0.5
* the clock's edges in ns, for the control block
vclkr clk_rise_ns 0 {t_rise * 1e9}
vclkf clk_fall_ns 0 {t_fall * 1e9}

.tran 10p {t_stop} 0 20p

.control
set num_threads=1
save v(vdd) v(half) v(sae) v(rd_en_q) v(rwl) v(trim2) v(trim0) v(clk_rise_ns) v(clk_fall_ns)
run

* RD_EN's fall and the replica wordline's fall, from the clock's fall
meas tran rd_fall  when v(rd_en_q)=v(half) fall=1
meas tran rwl_fall when v(rwl)=v(half) fall=1
let clk_rise = 1e-9 * v(clk_rise_ns)[0]
let clk_fall = 1e-9 * v(clk_fall_ns)[0]
let rd_en_fall_ns = 1e9 * (rd_fall - clk_fall)
let rwl_fall_ns   = 1e9 * (rwl_fall - clk_fall)

* SAE during the read, so that the step is known to follow a real read
let sae_pct   = 100 * v(sae) / v(vdd)
let in_read   = (time gt clk_rise) * (time lt clk_fall)
let sae_read_pct = vecmax(sae_pct * in_read)

* window: after RD_EN has fallen and SAE has first gone below half the
* supply. The figure is the largest rise of SAE above the lowest level it
* has reached in the window, so the falling edge itself counts nothing and
* any later rise (a tap firing again) counts in full. If SAE never falls
* below half the supply, the figure is SAE's highest level after RD_EN's
* fall, about 100.
meas tran sae_fall when v(sae)=v(half) fall=1
let sae_fall_ns = 1e9 * (sae_fall - clk_fall)
let after_rd = time gt rd_fall
let window   = after_rd * (integ(after_rd * (sae_pct lt 50)) gt 0)
let sae_peak_pct = vecmax(sae_pct * after_rd)
if vecmax(window) gt 0.5
  let n = length(time)
  let i = 0
  let lowest = 1000
  let rise = 0
  while i lt n
    if window[i] gt 0.5
      if sae_pct[i] lt lowest
        let lowest = sae_pct[i]
      end
      if sae_pct[i] - lowest gt rise
        let rise = sae_pct[i] - lowest
      end
    end
    let i = i + 1
  end
  let sae_peak_pct = rise
end

print sae_peak_pct
print sae_read_pct
print rd_en_fall_ns
print rwl_fall_ns
print sae_fall_ns

* SAE must end with the read strobe, ahead of the replica wordline
let sae_release_ns = rwl_fall_ns - sae_fall_ns
print sae_release_ns
.endc

.end
