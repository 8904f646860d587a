# vasram

vasram is a 32-word by 8-bit single-port SRAM macro in SKY130 for the scratchpad of a microcontroller. It runs a fast mode at 100 MHz from 1.62 to 1.98 V and a low-voltage mode at 25 MHz from 1.40 to 1.98 V, over -40 to 85 C. A read develops a small bitline split, which a clocked latch sense amplifier with PMOS isolation devices resolves. The sense amplifier is fired through a trimmed inverter chain that starts at the far end of a replica wordline, so the wordline delay is common to the cell and the chain. Every block is a hand-written transistor netlist on sky130_fd_pr__nfet_01v8 and pfet_01v8; the sequencer is synthesisable SystemVerilog, co-simulated through Verilator.

## 1. Block diagram

The array holds 16 rows of 16 columns. A[4:1] selects the row and A[0] one column of each pair, so bit b lives in columns 2b and 2b+1, which share a sense amplifier and a write driver.

```
  CLK RST_N CE WE A[4:0] D[7:0]                         TRIM[2:0]
            |                                               |
      +-----v------+   +------------------------+           |
      |  seq_io    |<->| sequencer (SV, d_cosim)|           |
      +-----+------+   +------------------------+           |
            | PRE_N WL_EN RD_EN WR_EN A_Q D_Q               |
      +-----v------------------------+   RWL   +------------v-+
      | timing: settle, read end,    |<--------| sae_delay    |
      | ISO, write gate, precharge   |  SAE_N  | 8 taps, RD_EN|
      | interlock                    |-------->| gate, driver |
      +--+-----------+------------+--+         +------+-------+
         | WLE       | REN        | SELEN             | SAE
  +------v-------+ +-v----------+ +v-----------+       |
  | predecoder x2| | replica_wl | | col_select |       |
  | wl_driver x16| +------------+ +-----+------+       |
  +------+-------+                      | SEL0/1      |
         | WL[15:0]                     |             |
  +------v------------------------------v-------------v-------+
  | bit x8: slice (column, two mux legs, data-line precharge, |
  |         sense_amp, write_driver), neighbour column,       |---> DOUT[7:0]
  |         dout_latch                                        |
  +-----------------------------------------------------------+
```

## 2. Results

The table gives the figures of the schematic (no block is drawn yet), each with the bench and corner that made it. The pending list (section 5) holds every limit not met yet.

The table gives, for each row of the specification that has a bench, the worst figure over the corners that the row names. Every figure comes from one `signoff run signoff/vasram.toml` on the schematic, with trim code 0 in both modes.

| Row | Limit | Figure | Bench | Corner of the worst figure |
|---|---|---|---|---|
| function_fast_tt, bit_errors_fast | 0 | 0 at every corner | pattern_fast | all five |
| function_lv_tt, bit_errors_lv | 0 | 0 at every corner | pattern_lv | all five |
| split_fast | at least 100 mV | 149.7 mV | pattern_fast | fs (1.62 V, 85 C) |
| split_lv | at least 100 mV | 123.6 mV | pattern_lv | fs (1.40 V, 85 C) |
| access_fast | at most 5 ns | 2.971 ns | pattern_fast | ss (1.62 V, -40 C); 2.929 ns at 85 C |
| access_lv_stretch | at most 15 ns | 4.374 ns | pattern_lv | ss (1.40 V, -40 C); 3.765 ns at 85 C |
| offset_sigma | at most 15 mV | 8.98 mV, sigma of 30 samples (mean +5.9 to +9.9 mV); 9.69 mV with the earlier ideal-source bench | offset, driven through gates, output latch on Q/Q_N | ss, 1.40 V |
| trim_step_sae | at most 10% | 0.0006% | trim_step | ss (1.40 V, -40 C), TRIM 2 to 7 at CLK fall plus 2.2 to 4.6 ns |
| snm_fast | at least 100 mV | 358.1 mV, worst of 30 samples | snm | sf, 1.62 V |
| snm_lv | at least 100 mV | 291.2 mV, worst of 30 samples | snm | sf, 1.40 V |
| latch_min_fast, latch_min_lv | at least 80% | 51.77% and 51.87% (missed) | pattern_fast, pattern_lv | tt (1.80 V, 27 C); the other corners not run yet |
| read_energy | at most 4 pJ | 4.84 pJ (missed) | pattern_fast | tt (1.80 V, 27 C) |
| standby_leakage | at most 5 uA | 0.321 uA, with 0.051 uA in seq_io apart | standby | ff (1.98 V, 85 C) |
| bridge thresholds | 58 to 62%, 38 to 42% | 60.26%, 39.75% | bridges | all five, 1.40 and 1.98 V |
| bridge_high_level | at most 10 mV | 0 mV | bridges | all five, 1.40 and 1.98 V |

The pattern benches give these figures at each corner (fast mode from vdd, low-voltage mode from vdd_lv).

| Corner | pattern_fast split (mV) | access (ns) | energy (pJ) | pattern_lv split (mV) | access (ns) | energy (pJ) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 223.9 | 2.253 | 4.84 | 227.5 | 2.255 | 4.84 |
| ss, 1.62 / 1.40 V, -40 C | 224.5 | 2.971 | 3.88 | 188.9 | 4.374 | 2.86 |
| ss, 1.62 / 1.40 V, 85 C | 183.0 | 2.929 | 3.89 | 153.2 | 3.765 | 2.86 |
| ff, 1.98 V, 85 C | 242.9 | 1.896 | 5.96 | 244.5 | 1.897 | 5.99 |
| sf, 1.62 / 1.40 V, -40 C | 267.8 | 2.730 | 3.83 | 211.3 | 4.152 | 2.82 |
| fs, 1.62 / 1.40 V, 85 C | 149.7 | 2.601 | 3.86 | 123.6 | 3.276 | 2.83 |

Both pattern benches also print, without a row of their own: bl_min_mv, the lowest bitline voltage in any read; wl_open_ns, the longest time the selected wordline stays above half the supply in a timed read; rwl_lead_ps, how far the replica wordline's far end (xmacro.rwl) crosses half the supply before the selected wordline, the largest over the timed reads and positive when it leads; and latch_min_pct, judged by latch_min_fast and latch_min_lv, the lowest of Q and Q_N of the eight sense amplifiers through the write cycles as a share of the running supply. At tt (pattern_fast, present settings) they read -2.04 mV, 0.593 ns, 161.7 ps and 51.77%.

The budgets of the plan are missed in four places, and each stands on signoff/pending as measured: read energy 4.84 pJ against 2.3 pJ (and the limit of 4 pJ), access 2.97 ns at ss against 2.9 ns, offset sigma 9.7 mV against about 7 mV, and the run times below. The read SNM budget (170 mV nominal at fs, 85 C, 1.40 V) is met with 414 mV (snm, nominal, schematic), and the standby budget of 5 uA with 0.32 uA.

## 3. Use

The project needs `signoff`, the sign-off tool of the workplace, on PATH, together with ngspice 45, Verilator, Tcl and make. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on signoff/pending.

Two commands do all the set-up on a fresh machine and run the work. Both build the sequencer library from source first.

| Command | What it does |
|---|---|
| `.ci/run` | installs the Debian packages that the build uses (make, tcl, g++, patch), then runs `make test`: the measurement tests (`tclsh tests/all.tcl`), `signoff run` on every configuration in signoff/, and a print of signoff/pending; it fails on any verdict but SIGNOFF PASS or SIGNOFF OPEN |
| `make patterns` | the main job: pattern_fast and pattern_lv at tt, 27 C, printing their figures |
| `make layout` | draws the column slice in Magic (layout/slice.tcl) into build/layout/slice.gds, which signoff/slice.toml judges (DRC, LVS, extraction); about a second |
| `make slice-png` | draws doc/slice_layout.png from that GDS through KLayout's Python module ($PYTHON_EXE) |

Outside CI, with `JOBS` ngspice runs at once (default 2):

| Command | What it does |
|---|---|
| `signoff sim signoff/vasram.toml slice_read --corner tt [--at trim=3]` | the slice read bench: a 0 and a 1 through each mux leg, with the macro's periphery; prints split_mv and each read's split, sae_ns, access_ns, read_errors (14 s at tt) |
| `make trim-sweep` | slice_read over the eight TRIM codes at ss, -40 C and 85 C, at 1.62 V (10 ns period) and 1.40 V (40 ns period); table in build/trim_sweep.md (7 min on 2 cores) |
| `make crossings` | each block's shortest bench (snm, offset, trim_step, slice_read, standby) once at each corner crossing, by benches/crossings.py; figures in build/crossings.md. `SHORT_PATTERNS="..."` adds the short pattern benches, and `CROSSING_BENCHES`, `CROSSINGS` narrow the run |

The deliberate test bugs of the design review run one at a time, outside CI, with `tests/run_patch.sh PATCH BENCH CORNER`.

## 4. Run times

Each whole-macro bench builds about 2,700 SKY130 device instances, which costs ngspice about 39 s of set-up before the first time step (pattern_fast cut to 0.2 ns, tt). Every simulation now runs with `bypass=1 chgtol=3e-15` besides KLU (signoff/vasram.toml, [spice]), and both pattern benches with a maximum step of 2 ns. The times below are the CPU (user) time of one single-thread run each, taken while four to eight such runs shared the 8 cores, so repeated runs of one deck differ by up to a quarter.

| Bench | Corner | Settings | CPU time of one run | Time points | Figures |
|---|---|---|---|---|---|
| pattern_fast, 73 cycles of 10 ns | tt | before: 0.5 ns, chgtol 1e-14 | 16 min 48 s (wall, 8 or 9 runs on 8 cores) | 15,213 | split 223.9 mV, access 2.253 ns, energy 4.84 pJ |
| pattern_fast | ss, -40 C | before | 16 min 58 s (wall) | 16,077 | |
| pattern_lv, 73 cycles of 40 ns | tt | before | 19 min 16 s (wall) | 19,566 | |
| pattern_lv | ss, -40 C | before | 19 min 35 s (wall) | 19,879 | |
| pattern_fast | tt | now | 11 min 46 s | 22,725 | split 224.78 mV, access 2.2426 ns, energy 4.8355 pJ, bl_min -2.04 mV, wl_open 0.593 ns, rwl_lead 161.7 ps, latch_min 51.77% |
| pattern_lv | tt | now | 13 min 18 s | 23,899 | split 224.44 mV, access 2.2443 ns, energy 4.8367 pJ, bl_min -1.93 mV, wl_open 0.592 ns, rwl_lead 161.8 ps, latch_min 51.87% |
| pattern_fast | ss, -40 C | now | about 16 min 35 s (six runs on 8 cores) | 25,465 | split 222.28 mV, access 2.9686 ns, energy 3.8819 pJ, bl_min -19.0 mV, wl_open 0.906 ns, rwl_lead 252.8 ps, latch_min 60.96% |
| pattern_fast | ss, 85 C | now | about 15 min 5 s (same) | 22,170 | split 184.68 mV, access 2.912 ns, energy 3.89 pJ, bl_min 26.4 mV, wl_open 0.861 ns, rwl_lead 240.1 ps, latch_min 51.40% |

The budgets of the plan were 6 min for pattern_fast and 10 min for pattern_lv, and both are still missed. The figures of the two tt runs are within 1.4% of the former runs of section 2, and every bit_errors is 0. The former and present times of the whole runs are not like for like (the former were wall times on a fuller machine); the side-by-side ratio on the short cut below, 1.07, is the one to trust.

### The short cut and the step check

`tclsh benches/gen_pattern.tcl fast -short [-maxstep T] [-dir build/NAME]` writes an 11-cycle cut of the pattern into build/ (reset, five writes, and the five timed reads that open the full pattern, each word the complement of the one before), with a deck made from the bench and a configuration `build/NAME/NAME.toml` that is signoff/vasram.toml with the pattern benches on that deck; run it with `signoff sim build/short/short.toml pattern_fast --corner tt --at temp=27`. Nothing of it is committed. Every setting was tried on it at tt, one change at a time against the former bench (maximum step 0.5 ns, reltol 1e-3, chgtol 1e-14, trtol 1), and judged against a 10 ps maximum-step run of the same cut (411 s of CPU, 11,702 time points: split 235.906 mV, access 2.25056 ns, energy 4.81662 pJ, bit_errors 0). A setting is kept only with split, access and energy within 1% of that run and no bit error.

| Run (11 cycles, tt) | Time points | CPU s | split_mv | access_ns | energy_pj | |
|---|---|---|---|---|---|---|
| 10 ps maximum step (reference) | 11,702 | 411 | 235.906 | 2.25056 | 4.81662 | |
| former settings, 0.5 ns | 2,191 | 146 to 191 | 239.907 (+1.70%) | 2.2531 (+0.11%) | 4.82047 (+0.08%) | split out of the 1% |
| bypass=1 | 2,177 | 129 to 137 | 239.494 (+1.52%) | 2.25275 (+0.10%) | 4.82054 (+0.08%) | same steps, cheaper points |
| maximum step 2 ns | 2,150 | 170 | 239.907 (+1.70%) | 2.25311 (+0.11%) | 4.82095 (+0.09%) | figures unchanged |
| reltol 5e-4 | 2,859 | 210 | 238.222 (+0.98%) | 2.24292 (-0.34%) | 4.82056 (+0.08%) | at the edge |
| reltol 5e-4, bypass=1 | 2,857 | 171 | 238.212 (+0.98%) | 2.24288 (-0.34%) | 4.81973 (+0.06%) | |
| chgtol 1e-15 | 4,483 | 262 | 236.067 (+0.07%) | 2.23951 (-0.49%) | 4.81785 (+0.03%) | |
| chgtol 3e-15 | 3,271 | 211 | 236.850 (+0.40%) | 2.24259 (-0.35%) | 4.81805 (+0.03%) | |
| method=gear | 3,072 | 221 | 241.627 (+2.43%) | 2.2505 (0.00%) | 4.80723 (-0.19%) | rejected |
| trtol 3 (`set xtrtol=3`) | 1,404 | 127 | 252.981 (+7.24%) | 2.27241 (+0.97%) | 4.82671 (+0.21%) | rejected |
| trtol 7 (`set xtrtol=7`) | 1,028 | 124 | 302.427 (+28.2%) | 2.34775 (+4.32%) | 4.88430 (+1.41%) | rejected |
| abstol 1e-10, vntol 1e-5 | 2,194 | 134 | 239.938 (+1.71%) | 2.25344 (+0.13%) | 4.81992 (+0.07%) | no gain |
| bypass, chgtol 1e-15, 2 ns | 4,417 | 214 | 236.109 (+0.09%) | 2.23918 (-0.51%) | 4.81684 (0.00%) | |
| **bypass, chgtol 3e-15, 2 ns (kept)** | 3,217 | 138 to 177 | 237.003 (+0.47%) | 2.24207 (-0.38%) | 4.81751 (+0.02%) | |
| bypass, chgtol 5e-15, 2 ns | 2,754 | 128 | 238.778 (+1.22%) | 2.24195 (-0.38%) | 4.81908 (+0.05%) | split out |
| bypass, chgtol 3e-15, reltol 2e-3, 2 ns | 2,496 | 151 | 239.034 (+1.33%) | 2.24478 (-0.26%) | 4.82038 (+0.08%) | split out |

Run side by side at the same load, bypass alone takes 129 against 148 s of CPU (0.87, 17% off the transient after the 39 s of set-up) for the same figures, and the kept settings take 156 against 146 s (1.07): the charge tolerance that the split needs costs a little more than bypass and the longer step give back, so the cost per cycle is about what it was, and these are the first settings that hold the split within 1%: the split is sampled while the data line falls about 2 mV/ps, and with chgtol 1e-14 the small nodes of the replica wordline and SAE chain were left almost unchecked (doc/failures.md, section 9). The low-voltage cut (11 cycles of 40 ns, `gen_pattern.tcl lv -short`) took 2,873 time points and 173 s before, 3,400 points and 139 s now; against its own 10 ps run (46,201 time points, 1,330 s: split 234.347 mV, access 2.25237 ns, energy 4.82285 pJ) the kept settings read +0.64%, -0.38% and +0.02%, and the former ones +0.26%, +0.05% and +0.06%. XSPICE lowers trtol to 1 because of the sequencer; `set xtrtol` would lift it, but not within the 1%. abstol and vntol change nothing. The inputs already switch on the clock's falling edge, so every input edge shares the clock's breakpoints and there were none to save; only the sequencer's own output events add steps. Only the nodes that measure_pattern.tcl reads are saved.

Fewer device instances: the replica wordline's 32 access-gate loads as one instance with m=32 (same W, L and junctions, scratch copy, former settings) gave the same figures to the last digit and the same 2,191 time points, 24 MB less memory and 134 against 147 s of CPU, within the spread of the machine. As four devices of W=3.36 um with the same gate area and junctions the figures moved (split 243.8 mV, rwl_lead 153.0 against 154.7 ps), since narrow-width effects no longer match; m=32 is the form to use when spice/ is next changed.

### Whole sign-off

The projection counts twelve pattern runs (five corners and ss at 85 C, in each mode) and the 600 mismatch samples of snm and offset at about 2 s (20 min), with standby and bridges on top (seconds each). At the tt run's 31 ms of CPU a time point, with the ss point counts above for ss and the tt counts for ff, sf and fs, the pattern runs come to about 72 min in fast mode and 75 min in low-voltage mode (5% more points a run), about 167 core minutes in all. Taken at the CPU times as measured (the ss runs shared the machine with more runs than the tt runs, and the low-voltage runs are scaled from the fast ones corner by corner), they come to about 188. The CI budget of 180 core minutes is therefore not yet safely met, and budget_ci_time stays on signoff/pending until a whole run measures it. The per-cycle cost is today's: the circuit is still changing (the cell read current is to drop to about 50 uA and the wordline pulse to shorten), and a slower bitline moves less per picosecond, so the step check must be run again on the new circuit before these settings are trusted.

Before these settings, the whole sign-off run took 40 min of wall time on 8 cores, about 260 core minutes in all (each ss pattern run is made twice, once for its corner and once for the -40 C end of access_fast). `.ci/run` on a clean clone with an empty HOME took 37 min 4 s of wall time on this 8-core machine, with the measurement tests and the package step included.

## 5. Open items

signoff/pending lists every row not yet met with its figure, and under keys with no colon every part not built yet. doc/design_review.rst holds the review findings and how each is covered, and doc/failures.md the design failures met so far.

## 6. Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; bit.sp, array.sp and vasram.sp are the levels above the slice, and neighbour_column.sp the schematic column beside each slice |
| layout/ | the Magic script of the slice and the script that draws its picture |
| rtl/ | sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the pattern generator and the pattern measurement |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| tests/ | measurement tests, their synthetic cases, and the deliberate test bugs with their runner; tests/faults holds the planted layout fault of signoff/slice.toml |
| doc/ | design review table and design failures |
