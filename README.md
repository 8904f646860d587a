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

Each whole-macro bench builds about 2,700 SKY130 device instances, which costs ngspice about 39 s of set-up before the first time step (pattern_fast cut to 0.2 ns, tt). The times below are wall times of one single-thread ngspice run each, taken while eight or nine such runs shared the 8 cores of the machine, so they are close to the CPU time of each run.

| Bench | Corner | Time of one run | Time points |
|---|---|---|---|
| pattern_fast, 73 cycles of 10 ns | tt | 16 min 48 s | 15,213 |
| pattern_fast | ss, -40 C | 16 min 58 s | 16,077 |
| pattern_lv, 73 cycles of 40 ns | tt | 19 min 16 s | 19,566 |
| pattern_lv | ss, -40 C | 19 min 35 s | 19,879 |
| pattern_fast, 11 cycles, step check | tt | 2 min 50 s (166 s of CPU) | 2,195 |

The budgets were 6 min for pattern_fast and 10 min for pattern_lv, and both are missed. The step check ran the 11-cycle pattern once with the maximum step of 0.5 ns and once with 10 ps (7 min 7 s, 11,702 time points): split 237.6 against 235.9 mV, access 2.2527 against 2.2506 ns, energy 4.818 against 4.815 pJ.

The whole sign-off run took 40 min of wall time on 8 cores, about 260 core minutes in all (each ss pattern run is made twice, once for its corner and once for the -40 C end of access_fast). This misses the CI budget of 180 core minutes, so CI would not end within 120 minutes on 2 cores. `.ci/run` on a clean clone with an empty HOME took 37 min 4 s of wall time on this 8-core machine, with the measurement tests and the package step included.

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
