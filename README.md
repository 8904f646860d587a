# vasram

vasram is a 32-word by 8-bit single-port SRAM macro in SKY130 for the scratchpad of a microcontroller. It runs a fast mode at 100 MHz from 1.62 to 1.98 V and a low-voltage mode at 25 MHz from 1.40 to 1.98 V, over -40 to 85 C. A read develops a small bitline split, which a clocked latch sense amplifier with PMOS isolation devices resolves. The sense amplifier is fired through a trimmed delay chain that starts at the far end of a replica wordline, so the wordline delay is common to the cell and the chain, and a second merge on the sense enable's tap ends the read row through the row predecoder. The column slice (one column, its mux legs, data-line precharge, sense amplifier and write driver) is drawn in Magic and simulated from its extraction; every other block is a schematic. Every block is a hand-written transistor netlist on sky130_fd_pr__nfet_01v8 and pfet_01v8; the sequencer is synthesisable SystemVerilog, co-simulated through Verilator and taken through the stock OpenROAD flow on sky130_fd_sc_hd. A timed real-number SystemVerilog model of the macro takes its delays from block simulations at the corner it runs at. The datasheet is doc/datasheet.md.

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
      | timing: settle, row enable,  |<--------| sae_delay    |
      | ISO, write gate, precharge   | FIRE_N, | 8 taps, RD_EN|
      | interlock                    | SAE_N   | foot, FIRE_N |
      |                              |         | and END_N    |
      +--+--------------+------------+         +-----+-----+--+
         | WLE          | REN                ROW_END |     | SAE
  +------v---------+    |                            |     |
  | predecoder     |<---|----------------------------+     |
  | predecoder_end | +--v----------+ +-------------+       |
  | wl_driver x16  | | replica_wl  | | col_select  |       |
  +------+---------+ +-------------+ | from A_Q[0] |       |
         | WL[15:0]                  +-----+-------+       |
         |                                 | SEL0/1        |
  +------v---------------------------------v---------------v--+
  | bit x8: slice (column, two mux legs, data-line precharge, |
  |         sense_amp, write_driver), neighbour column,       |---> DOUT[7:0]
  |         dout_latch                                        |
  +-----------------------------------------------------------+
```

A read row is ended from the sense-enable chain. Beside FIRE_N, the domino node that fires SAE, sae_delay holds a second footed domino merge, END_N, on the same tap and selected by the same TRIM code. Its legs are twice as wide as FIRE_N's and its only load is its inverter, so it falls well ahead of FIRE_N, whose load (the ISO gate and the SAE driver) holds SAE back. The inverter drives ROW_END into the B predecoder (predecoder_end), where each of the four lines is a NOR of its NAND3 and ROW_END. The four NORs share the one PMOS that ROW_END gates, because at most one line is high. The selected B line falls, and the row driver, a NAND2 of the two predecode lines and an inverter with a 5.0 um pull-down, takes the row below 0.4 V 41 ps after SAE crosses half the supply (11-cycle cut of pattern_fast, tt, trim code 1, extracted slice).

SAE_N reaches no wordline driver. It drops the row enable (WLE) in the timing block and holds it low until the replica wordline has fallen, so the row cannot open again when END_N is precharged at the end of the read.

The column select decodes SEL0/SEL0_N and SEL1/SEL1_N from A_Q[0] alone, with no enable from the timing block, so the selects change only when A[0] changes, and then while the data lines are still precharged.

## 2. Results

The table gives, for each row of the specification and each of the project's own rows, the worst figure over the corners that the row names. doc/datasheet.md holds the same results as a datasheet. Every figure comes from one run of `.ci/run` on a clean clone of commit a0670f5 (section 4), in which the column slice of all eight bits is simulated from its extraction (build/layout/slice.gds, capacitance only) and every other block from its schematic, with trim code 0 in both modes and the sequencer co-simulated with an output delay of 2.2 ns in fast mode and 3.8 ns in the low-voltage mode. signoff's own table calls the transistor rows met or missed "on the schematic", because every block but the slice is one; the slice subcircuit in each run's cells.spice is the extraction. By bench: pattern_fast, pattern_lv, reset and standby hold the whole macro, trim_search and read_margin the slice with its periphery, and model both (its read-path deck and the 11-cycle cut of pattern_fast), so all of them simulate the extracted slice; offset (the sense amplifier alone), snm (the bitcell alone), trim_step (the timing chain and sae_delay) and bridges (the co-simulation bridges) hold no slice and run on the schematic; sequencer runs in Icarus around the timed model, and flow on the routed sequencer; slice_split runs slice_read on the extracted slice in signoff/slice.toml. The pending list (section 5) holds every limit not met yet.

| Row | Limit | Figure | Bench | Corner of the worst figure |
|---|---|---|---|---|
| function_fast_tt, bit_errors_fast | 0 | 0 at every corner | pattern_fast | all five |
| function_lv_tt, bit_errors_lv | 0 | 0 at every corner | pattern_lv | all five |
| split_fast | at least 100 mV | 122.3 mV | pattern_fast | ff (1.98 V, 85 C) |
| split_lv | at least 100 mV | 127.0 mV | pattern_lv | ff (1.98 V, 85 C) |
| access_fast, access_fast_hot | at most 5 ns | 4.703 ns | pattern_fast | ss (1.62 V, -40 C); 4.634 ns at 85 C |
| access_lv_stretch | at most 15 ns | 7.980 ns | pattern_lv | ss (1.40 V, -40 C) |
| read_energy | at most 4 pJ | 4.96 pJ (missed) | pattern_fast | tt (1.80 V, 27 C) |
| offset_sigma | at most 15 mV | 10.19 mV, sigma of 30 samples (9.32 to 10.19 mV over the corners) | offset, driven through the macro's FIRE_N, SAE and ISO gates, output latch on Q and Q_N | ss, 1.40 V |
| snm_fast | at least 100 mV | 428.6 mV, worst of 30 samples | snm | sf, 1.62 V |
| snm_lv | at least 100 mV | 354.7 mV, worst of 30 samples | snm | sf, 1.40 V |
| standby_leakage, standby_leakage_stretch | at most 5 uA, 1 uA | 0.165 uA, the VDD and VDDS current of the transistor blocks only (the co-simulated sequencer adds nothing: its standard cells' leakage is not counted) | standby | ff (1.98 V, 85 C), clock stopped |
| model_agreement | at most 15% | 0.52% | model | tt |
| sequencer_bench | 0 | 0 failures | sequencer | none (Icarus) |
| sequencer_reset | 0 | 0 unknown outputs | sequencer | none (Icarus) |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.078 ns and 0.327 ns | flow | ss_n40C_1v60 and ff_n40C_1v95, 5% derate |
| flow_route | 0 | 0 violations | flow | after detailed routing |
| sequencer_clk_to_out, sequencer_clk_to_out_lv | at most 2.2 ns, 3.8 ns | 2.122 ns and 3.695 ns | flow | ss_n40C_1v60 and ss_n40C_1v40 |
| sequencer_hold_lv | at least 0 ns | 0.254 ns | flow | ss_n40C_1v40 |
| flow_setup_lv, flow_recovery_lv | at least 0 ns | 0.143 ns and 1.204 ns | flow | ss_n40C_1v40, 5% derate |
| reset_bit_errors | 0 | 0 at every corner | reset | all five |
| trim_code_fast, trim_code_lv | code 0, the pattern benches' | 0 and 0 | trim_search | ss, -40 C and 85 C |
| model_window_step | at least 10 ps | 26.8 ps | model | tt |
| trim_step_sae | at most 10% | 0.048% | trim_step | ss (1.40 V, -40 C), TRIM 2 to 7 at CLK fall plus 2.2 to 4.6 ns |
| sae_release | at least 0 ns | 0.109 ns | trim_step | ss (1.40 V, -40 C) |
| latch_min_fast, latch_min_lv | at least 80% | 91.76% and 91.73% | pattern_fast, pattern_lv | ff (1.98 V, 85 C) |
| row_end_fast | at most 60 ps | 31.7 ps | pattern_fast | tt |
| bridge thresholds, bridge_high_level | 58 to 62%, 38 to 42%, at most 10 mV | 60.26%, 39.75%, 0 mV | bridges | all five, 1.40 and 1.98 V |
| read_margin_wrong_fast, read_margin_wrong_lv | 0 | 2 (fast) and 1 (low-voltage) wrong reads with 70 mV forced (missed) | read_margin | ff (fast); tt, ff, sf and fs (low-voltage) |
| read_margin_late_fast, read_margin_late_lv | 0 | 1 (fast, missed) and 0 late reads | read_margin | ss (fast) |
| read_margin_forced | at least 70 mV | 70 mV | read_margin | every corner |
| read_margin_control_fast, read_margin_control_lv | at least 1 | 4 and 4 wrong reads | read_margin | tt |
| slice_split (signoff/slice.toml) | at least 100 mV | 109.2 mV | slice_read | ff (1.98 V, 85 C), low-voltage mode |

The pattern benches give these figures at each corner (fast mode from vdd, low-voltage mode from vdd_lv), all on the extracted slice. The low-voltage mode has no run at ss, 85 C, since no row names it. Each access carries the sequencer's delay of the slow Liberty corner (2.2 or 3.8 ns), so at tt and ff it is longer than the macro would read with its own sequencer there.

| Corner | fast split (mV) | access (ns) | energy (pJ) | row_end (ps) | low-voltage split (mV) | access (ns) | energy (pJ) | row_end (ps) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 163.3 | 3.852 | 4.96 | 31.7 | 168.9 | 5.445 | 4.98 | 31.4 |
| ss, 1.62 / 1.40 V, -40 C | 241.4 | 4.703 | 4.05 | 34.6 | 210.6 | 7.980 | 3.04 | 41.4 |
| ss, 1.62 V, 85 C | 151.3 | 4.634 | 4.03 | 23.7 | - | - | - | - |
| ff, 1.98 V, 85 C | 122.3 | 3.453 | 6.19 | 32.5 | 127.0 | 5.049 | 6.21 | 32.2 |
| sf, 1.62 / 1.40 V, -40 C | 213.9 | 4.405 | 3.99 | 37.1 | 180.6 | 7.569 | 3.01 | 53.0 |
| fs, 1.62 / 1.40 V, 85 C | 135.1 | 4.277 | 4.06 | 23.6 | 139.1 | 6.699 | 3.00 | 0.3 |

Both pattern benches also print, without a locked row: bl_min_mv, the lowest bitline voltage in any read; wl_open_ns, the longest time the selected wordline stays above half the supply in a timed read; rwl_lead_ps, how far the replica wordline's far end crosses half the supply before the selected wordline, the largest over the timed reads; row_end_ps, judged by row_end_fast at tt, the largest delay over the timed reads from SAE crossing half the running supply to the selected wordline (the row of A[4:1]) falling below 0.4 V, negative where the row is below 0.4 V before SAE crosses; and latch_min_pct, judged by latch_min_fast and latch_min_lv, the lowest of Q and Q_N of the eight sense amplifiers through the write cycles as a share of the running supply, each write taken from its own strobe to the next cycle's (the strobes follow the clock by the sequencer's delay).

| Corner | fast bl_min (mV) | wl_open (ns) | rwl_lead (ps) | latch_min (%) | low-voltage bl_min (mV) | wl_open (ns) | rwl_lead (ps) | latch_min (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 938.1 | 0.373 | 44.1 | 93.25 | 921.5 | 0.374 | 44.2 | 93.24 |
| ss, -40 C | 420.3 | 0.622 | 18.7 | 92.39 | 188.8 | 1.064 | 34.0 | 92.81 |
| ss, 85 C | 885.8 | 0.569 | 49.5 | 93.74 | - | - | - | - |
| ff | 1266.2 | 0.261 | 47.2 | 91.76 | 1258.9 | 0.261 | 47.1 | 91.73 |
| sf | 383.4 | 0.506 | 38.9 | 91.78 | 112.4 | 0.894 | 82.6 | 92.16 |
| fs | 980.4 | 0.483 | 62.4 | 94.42 | 804.8 | 0.679 | 91.3 | 95.45 |

The read row now closes on ROW_END about as SAE rises, so the bitlines of the open row stay above 0.1 V at every corner (bl_min_mv); before the revision of the read path they reached ground at sf and at ss, -40 C. The read energy is broken down in the design failures (section 15), and by block group in doc/datasheet.md (section 6, from `make energy`).

### Model, sequencer and flow

The timed model (model/vasram_model.sv) computes a read's access as the sum of the sequencer's clock to output, the address settle, the wordline, the trimmed sense window, the sense resolve and the output delay, and its split as the cell current over the window against the bitline and data-line capacitance. The model bench (benches/model/model.tcl) takes these from a read-path deck of one bit with the other seven bits' wiring and from the extracted slice, at the corner it runs at, runs the model in Icarus on the 11-cycle cut of pattern_fast and the same cut on transistors, and compares the worst access (doc/datasheet.md, section 8, gives the parameters at tt). Its access agrees within 0.52% at tt (model 3.869 ns, transistors 3.849 ns on the cut), but its split (426 mV at tt) is 2.5 times the transistors' (170 mV), and no row judges it. The sequencer's testbench (benches/sequencer_tb.sv) runs 824 cycles around the model, and the reset run (benches/sequencer_reset.sv) counts unknown outputs after reset in eight situations. The flow (flow/run.sh) runs the stock ORFS flow on one thread in about 70 s and times the routed sequencer with one corner's Liberty at a time; the inputs are held to the pin window of doc/datasheet.md (section 2).

### Reset

RST_N gates WL_EN, RD_EN and WR_EN after the XOR of each toggle pair (rtl/sequencer.sv), and A_Q and D_Q keep their asynchronous clear. The flow buffers RST_N to the three falling-edge flops for removal, so their clears arrive after those of the rising-edge flops. After an odd number of accesses both flops of a pair stand at 1, and without the gate a reset clears them apart and the XOR pulses the strobes while A_Q and D_Q already select word 0 with the data 0x00. Synthesis builds each gated strobe from an XNOR2 into a NOR2B, with the and2 cells kept out of the flow, and that path is as fast as the former XOR2 alone: the clock to output stays at 2.122 ns at ss_n40C_1v60 and is 3.695 ns at ss_n40C_1v40 (3.702 ns before). An and2 after the XOR, as synthesis first placed it, gave 2.237 and 3.873 ns.

The flow also times the flops' preset and clear arcs and prints, at each Liberty corner, the worst setup slack to a register and the worst recovery slack, and the skew between the clears (the latest assertion of RST_N at a falling-edge flop's clear after the earliest at a rising-edge flop's). The assertion of RST_N is declared a false path, because every flop that it reaches through a clear is held in reset with it and every output that it reaches is cleared or gated. The figures below come from `signoff sim signoff/vasram.toml flow --corner tt` on the gated sequencer, 5% derate.

| Figure (ns) | ss_n40C_1v60 | ff_n40C_1v95 | ss_n40C_1v40 |
|---|---|---|---|
| register setup slack | 1.541 | 2.648 | 0.143 |
| recovery slack | 0.914 | 0.621 | 1.204 |
| skew between the clears | 1.255 | 0.430 | 2.375 |
| CLK to output | 2.122 | 0.679 | 3.695 |

The reset bench (benches/pattern_reset.sp, vectors and stimulus from `tclsh benches/gen_pattern.tcl reset`) writes FF, 5A and A5 into words 0, 13 and 22, asserts RST_N a quarter period after the falling edge that ends the third write, holds it for one period, and reads the three words back, in fast mode (10 ns period, 2.2 ns output delay, trim code 0) on the extracted slice. Its co-simulation top (benches/sequencer_skew_cosim.sv, built into build/rtl_skew) clears the three falling-edge flops 1.26 ns after the others, the skew at ss_n40C_1v60 rounded up, at every corner. measure_pattern.tcl judges it as it judges the pattern benches. The table gives its run at each corner in the CI run of a0670f5, timed from its deck to the last write of its run folder.

| Corner | bit_errors | bl_min_mv | latch_min_pct | Time points | Time of one run |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0 | 956.4 | 93.38 | 2,014 | 1 min 34 s |
| ss, 1.62 V, -40 C | 0 | 431.1 | 92.93 | 2,139 | 1 min 50 s |
| ff, 1.98 V, 85 C | 0 | 1288.0 | 92.39 | 1,954 | 1 min 34 s |
| sf, 1.62 V, -40 C | 0 | 388.1 | 92.17 | 2,199 | 1 min 49 s |
| fs, 1.62 V, 85 C | 0 | 995.8 | 94.86 | 1,898 | 1 min 32 s |

The deliberate test bug tests/patches/reset_ungated.patch removes the gate. Run at ss (`tests/run_patch.sh tests/patches/reset_ungated.patch reset ss`), once on the read path before its revision (trim code 2) and once on commit 426faff (trim code 0), the bench read, both times, 00 from word 0 in place of FF, 8 bit errors, while words 13 and 22 read back unchanged.

### Trim code

The TRIM code of each mode is the lowest for which slice_read gives at least 130 mV on both mux legs at ss, at -40 C and at 85 C. The trim search (benches/trim_search.py, the bench trim_search of the sign-off) runs slice_read on the extracted slice at ss, 1.62 V with a 10 ns period and 1.40 V with 40 ns, each at -40 C and 85 C, code by code from code 0, and stops at the first code that meets the target at both temperatures, because the sense window grows with every code (model_window_step). It prints both codes, which rows hold equal to the code that both pattern benches tie through 10 kohm: code 0 in both modes. tests/trim_search.test runs the pick on tables with known answers, among them one whose codes above the pick are missing. The search took 8 min 38 s over all eight codes and takes about 1 min now. The splits of code 0, the smallest of the four reads, from the search in the CI run of a0670f5, are 226.9 mV (fast, -40 C), 140.4 mV (fast, 85 C), 193.7 mV (low-voltage, -40 C) and 147.0 mV (low-voltage, 85 C). The hot end sets the code in both modes. doc/trim_sweep.md and the slope and t_zero figures of `make trim-sweep` give the split over all eight codes, on the read path before its revision.

### Crossings

The crossings of this section were run on the read path before its revision (trim code 2, the row closed by SAE_N in every wordline driver) and have not been run again on the present design.

`make crossings JOBS=6` ran each block's shortest bench (snm and offset with 30 samples, trim_step, slice_read, standby, and the 11-cycle cut of each pattern bench) once at each crossing: ss, -40 C at 1.62 and 1.40 V, ff and fs at 85 C and 1.40 V, sf at -40 C and 1.98 V, ss devices with res and cap low, and ff devices with res and cap high. doc/crossings.md holds every figure with its command. Every bench ran and no bit error, read error or row outside its limit was found, with one kind of exception that is not a case of the specification: read_energy, a row of tt alone, is printed as missed wherever a short fast-mode pattern ran. The smallest splits were 127.1 mV (slice_read) and 135.2 mV (pattern_lv cut) at ff, 85 C, 1.40 V, the longest access 5.217 ns (pattern_lv cut, ss, -40 C, 1.40 V), the lowest latch node 90.8% (ff devices with res and cap high), and the worst offset sigma 9.20 mV (ss, -40 C, 1.40 V). The two standby runs at ss, -40 C were printed as not measured, because their leakage (3 to 4 nA) is so far below the limit that signoff took the unit for wrong; the standby bench now declares its unit as printed (as_printed), and the figure stands. At sf, -40 C, 1.98 V the standby operating point needed about 4 min of gmin stepping, against about 30 s elsewhere. The devices-against-passives crossings gave exactly the figures of the plain ss and ff corners: no bench holds a kit resistor or capacitor, and the extracted wiring is written as fixed capacitors, which a corner's res and cap do not scale. Those runs predate the sequencer's delay of 2.2 and 3.8 ns, so their access figures are 1.4 and 3.0 ns shorter than the benches give now.

The wiring crossings (doc/crossings.md, section 2) therefore set the slice's extracted wiring itself against the devices. At wiring high every capacitor of signoff's extraction takes the value that Magic extracts for the same net pair in the PDK's maximum capacitance style, ngspice(hrhc), and at wiring low in its minimum style, ngspice(lrlc) (`make wiring-scale`): 205.0 and 154.5 fF for the whole slice against 171.9 fF, the bitline BL +24.1% and -13.7%. The nets of the two netlists are matched through the devices, and the run stops unless Magic's nominal extraction reproduces every one of signoff's capacitors. slice_read in both modes and the 11-cycle cuts of both pattern benches ran, on the present design, at ss devices (-40 C, 1.62 and 1.40 V) with wiring high and low, ff devices (85 C, 1.98 V) with wiring high and low, fs devices (85 C) and ff devices at 1.40 V with wiring high. No bench stopped, no bit or read error was found, and no row of the specification was missed. The smallest splits were 124.9 mV (slice_read) and 138.6 mV (pattern_fast cut) in fast mode, at fs with wiring high, and 115.6 mV (slice_read) and 124.6 mV (pattern_lv cut) in the low-voltage mode, at ff, 85 C, 1.40 V with wiring high. The fast-mode access at ss, -40 C was 4.930 ns with wiring high and 4.866 ns with wiring low (pattern_fast cut, limit 5 ns), so the kit's maximum wiring takes 37 ps of the 107 ps that the nominal extraction leaves.

### Budgets

The budgets of the plan and of its revisions (architecture, sections 12 and 13) are missed in these places, and each stands on signoff/pending as measured: read energy 4.96 pJ against 3.76 pJ (and the limit of 4 pJ), the energy of ten block groups (doc/datasheet.md, section 6), the split of 130 mV at ff, 85 C (122.3 mV in pattern_fast, 127.0 mV in pattern_lv, 109.2 mV in slice_read), the drawn systematic offset of 5 mV (+47.5 to +65.0 mV from `make margin`), offset sigma 9.32 to 10.19 mV against about 7 mV, the time of one pattern_fast run (up to 11 min 14 s at sf in the CI run of a0670f5 and 19 min 24 s in that of b1cbe8b, against 10 min, section 4), and, in the CI run of b1cbe8b, the time of one pattern_lv run (up to 22 min 6 s against 13 min) and of the whole sign-off (270.5 core minutes against 180). The run of a0670f5 took 158.3 core minutes, and one pattern_lv run at most 12 min 26 s. The access budget of 4.8 ns at ss, 1.62 V is met (4.703 ns at -40 C), and so are the read SNM budget, the standby budget and the output latch's lean (the nominal offset with DOUT held low and held high within 5 mV of each other: -0.07 mV both, offset bench at tt, ss and ff).

### Sense amplifier decision and read margin

The latch decides with its isolation devices still on: ISO and SAE both start from FIRE_N, and ISO turns the isolation devices off 72 to 145 ps after SAE crosses half the supply (slice_read's iso_lag_ps at ff and at ss, 1.40 V), so the data lines feed the latch through that overlap. Turning them off ahead of SAE, with SAE's rise gated by ISO, added 200 to 330 ps to the access at ss, 1.62 V (doc/failures.md, section 25), and was set aside. The output latch takes the latch nodes through a matched pair of inverters into a NOR SR latch, so both nodes carry the same load whatever DOUT holds. The read-margin bench (read_margin) forces 70 mV, six times the offset run's worst sigma rounded up to 10 mV, against every read of slice_read at the gate of one latch pair, in its own copy of the extracted netlist, at every corner in both modes, and its control runs at tt read all four reads wrong with twice the split forced. The channel-routed slice misses its rows: a read of 1 through mux leg 1 reads wrong at tt, ff, sf and fs and late at ss in fast mode, because the slice leans 47.5 to 65.0 mV toward reads of 0 (`make margin`). doc/datasheet.md, section 6, gives the decision point at each corner, the read-margin figures and `make margin`'s table.

## 3. Use

The project needs `signoff`, the sign-off tool of the workplace, on PATH, together with ngspice 45, Verilator, Icarus Verilog 13, Yosys, OpenROAD with the stock flow (FLOW_HOME), the SKY130 PDK (PDK_ROOT), Python 3, Tcl and make. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on signoff/pending.

Two commands do all the set-up on a fresh machine and run the work. Both build the sequencer library from source first.

| Command | What it does |
|---|---|
| `.ci/run` | installs the Debian packages that the build uses (make, tcl, python3, g++, patch), checks for the tools that come with the machine, then runs `make test`: the measurement tests (`tclsh tests/all.tcl`), `signoff run` on every configuration in signoff/, and a print of signoff/pending; it fails on any verdict but SIGNOFF PASS or SIGNOFF OPEN |
| `make patterns` | the main job: pattern_fast and pattern_lv at tt, 27 C, printing their figures |
| `tclsh benches/gen_pattern.tcl fast` and `tclsh benches/gen_pattern.tcl lv` | rewrite the generated files of each pattern bench (benches/pattern_fast.vec, .stim, .ic and .win, and the same for pattern_lv) from the pattern and the sequencer delay on the bench's model line; the files are committed and must be rewritten after either changes |
| `make layout` | draws the column slice in Magic (layout/slice.tcl) into build/layout/slice.gds, which signoff/slice.toml judges (DRC, LVS, extraction and slice_read on the extraction) and signoff/vasram.toml simulates in all eight bits; about a second |
| `make slice-png` | draws doc/slice_layout.png from that GDS through KLayout's Python module ($PYTHON_EXE) |
| `make sequencer` | the sequencer's self-checking testbench and its reset run in Icarus around the timed model (benches/sequencer.tcl), logs in build/sequencer; a few seconds |
| `make flow` | the stock OpenROAD flow on the sequencer and its timing at the slow, fast and low-voltage corners (flow/run.sh), into build/flow; about 70 s on one thread |
| `make reset` | the reset bench at tt, with the co-simulation top that clears the falling-edge flops late (build/rtl_skew); about 2.5 min on one core |
| `make model` | the model bench at tt: block simulations, the model in Icarus and the 11-cycle transistor read (benches/model/model.tcl); about 4 min |
| `make plots` | the datasheet's plots (benches/datasheet_plots.py) from a slice_read run at tt and from the last whole sign-off in build/signoff/vasram; needs matplotlib |

Outside CI, with `JOBS` ngspice runs at once (default 2):

| Command | What it does |
|---|---|
| `signoff sim signoff/vasram.toml slice_read --corner tt [--at trim=3] [--at lv=1]` | the slice read bench on the extracted slice: a 0 and a 1 through each mux leg, with the macro's periphery, trim code 0 unless given, fast mode unless lv=1; prints split_mv and each read's split, sae_ns, access_ns, read_errors, the splits of the reads of 0 and of 1, the data-line and latch-node splits when SAE passes 0.5 V with their ratio, and iso_lag_ps (about 20 s at tt) |
| `make step-check` | the 11-cycle cut of each pattern bench at tt, ss (-40 C) and ff with its tolerance windows, against the same cut at the tight tolerances throughout with bypass off and a 10 ps maximum step (benches/step_check.py); every printed figure must lie within 1% of its base, table in build/step_check.md (about an hour with JOBS=2) |
| `make trim-sweep` | slice_read over the eight TRIM codes at ss, -40 C and 85 C, at 1.62 V (10 ns period) and 1.40 V (40 ns period), and at tt, 1.80 V; table and fit in build/trim_sweep.md, of which doc/trim_sweep.md is the committed run (10 min on 2 cores) |
| `make crossings` | each block's shortest bench (snm, offset, trim_step, slice_read, standby, and the 11-cycle cut of each pattern bench) once at each corner crossing, and the slice's benches at the wiring crossings, by benches/crossings.py; figures in build/crossings.md, of which doc/crossings.md is the committed run (about 17 min with JOBS=6 for the corner crossings, 22 min with JOBS=2 for the wiring crossings). `CROSSING_BENCHES`, `SHORT_PATTERNS` and `CROSSINGS` narrow the run |
| `make energy` | the 11-cycle cut of pattern_fast at tt, 1.80 V, 27 C, on the extracted slice, with each block group on its own supply source in a generated copy of the netlist (benches/energy.tcl, run by signoff as a command bench of a generated configuration); prints the read energy of each group beside the run's energy_pj and writes the table to build/energy/energy.md (about 2 min 20 s of CPU, one ngspice run) |
| `make margin` | the read-margin bench's bisection (benches/read_margin.tcl): slice_read on the extracted slice with an offset forced at the gate of the latch pair that pulls Q_N down, raised until a read of 0 and, on its own, a read of 1 fails, at tt, ss, ff, sf and fs in both modes; flip points and the drawn systematic offset (half their difference) in build/margin/margin.md (about 20 min with JOBS=8). `MARGIN_CORNERS` narrows the run |
| `make wiring-scale` | the slice extracted by Magic in the PDK's nominal, maximum and minimum capacitance styles and with its wires widened and narrowed by the PDK's width tolerance, each net against the nominal extraction (layout/wiring_scale.py, $PYTHON_EXE), in build/wiring_scale |

The deliberate test bugs of the design review run one at a time, outside CI, with `tests/run_patch.sh PATCH BENCH CORNER`.

## 4. Run times

A whole-macro bench holds about 2,500 SKY130 transistors, 1,536 of them in the array, and ngspice solves about 13,600 equations for it, since every transistor model carries its own body-resistor network. Every simulation runs with `bypass=1 chgtol=3e-15` besides KLU (signoff/vasram.toml, [spice]), the whole-macro benches take their operating point from a 2 ns transient (`optran` in benches/pattern_probe.inc), and both pattern benches run with a maximum step of 2 ns and those tolerances only in a window around each timed read (Tolerance windows, below). The times below are those of the sign-off inside `.ci/run` on a clean clone of commit a0670f5 with HOME empty (`signoff run signoff/vasram.toml` with signoff's default number of cores, eight ngspice runs at once while the pattern benches ran, and no other simulation on the 8 cores), each a single-thread run, timed from its deck or command to the last write of its run folder. Time points are the rows of the saved waveform. That run gave every figure of section 2.

| Bench | Corner | Time points | Time of one run |
|---|---|---|---|
| pattern_fast, 73 cycles of 10 ns | tt | 14,603 | 10 min 10 s |
| pattern_fast | ss, -40 C | 14,666 | 10 min 6 s |
| pattern_fast | ss, 85 C | 13,534 | 9 min 30 s |
| pattern_fast | ff | 13,983 | 9 min 33 s |
| pattern_fast | sf | 15,077 | 11 min 14 s |
| pattern_fast | fs | 13,657 | 9 min 21 s |
| pattern_lv, 73 cycles of 40 ns | tt | 17,371 | 12 min 10 s |
| pattern_lv | ss, -40 C | 17,508 | 11 min 37 s |
| pattern_lv | ff | 16,820 | 10 min 52 s |
| pattern_lv | sf | 18,382 | 12 min 26 s |
| pattern_lv | fs | 16,183 | 11 min 2 s |
| reset, 8 cycles of 10 ns | tt, ss, ff, sf, fs | 1,898 to 2,199 | 1 min 32 s to 1 min 50 s |
| trim_search, code 0 at -40 C and 85 C in both modes, four ngspice runs | ss | | 1 min 8 s |
| read_margin, one forced run in each mode (and two control runs at tt) | tt, ss, ff, sf, fs | | 35 s to 1 min 41 s |
| model, read-path and slice decks, Icarus, 11-cycle cut of pattern_fast | tt | | 2 min 32 s |

The whole of `.ci/run`, with the sequencer library's build, the tests, both sign-off configurations and the print of signoff/pending, used 158.3 core minutes (9,378.8 s of user and 118.8 s of system time, /usr/bin/time) and took 25 min 14 s of wall time on 8 cores. The eleven pattern runs took about 118 of those minutes, and the read-margin bench 4.6. Before the operating point came from a transient, the reset bench reached its initial transient solution 56 s after it started at tt and 320 s after it at sf, 1.62 V, -40 C, about 6 s of it in reading the netlist: the direct Newton iteration failed after about 27 s at every corner but ss, and at sf the dynamic gmin stepping then failed after about 280 s before the true gmin stepping converged (copies of the run folders of the CI run of 9525b84). With the transient it reaches that solution 13 to 16 s after it starts at every corner, and the reset bench's figures moved by at most 0.9 mV (bl_min_mv at sf) and 0.02 percentage points (latch_min_pct). On 2 cores, shared evenly, the whole run would take about 79 min of CI's 120, and about 135 min at the pace of the run of b1cbe8b below.

The time goes into the transistors, not into the extraction. ngspice's own account of the first 115 ns of pattern_fast at fs (`rusage all`, run outside signoff) gave 179 s with the extracted slice and 178 s with the slice's schematic, the same iterations within 2%, and in both 75% of the transient's time in loading the device models and 14% in factoring the matrix. About a quarter of the time points are rejected and retried (1,102 of 4,107).

### Step check

`tclsh benches/gen_pattern.tcl fast -short [-maxstep T] [-dir build/NAME]` writes an 11-cycle cut of the pattern into build/ (reset, five writes, and the five timed reads that open the full pattern, each word the complement of the one before), with a deck made from the bench and a configuration `build/NAME/NAME.toml` that is signoff/vasram.toml with the pattern benches on that deck; run it with `signoff sim build/short/short.toml pattern_fast --corner tt --at temp=27`. Nothing of it is committed. The cut carries the bench's tolerance windows, and `-reference` writes it at the tight tolerances throughout with bypass off instead. The step check of the pattern benches, on that cut with the tolerance windows against a 10 ps maximum step, is the table of Tolerance windows below.

### Choice of the simulator settings

The settings were chosen on the first cut's schematic, before the read-path repair, on the same 11-cycle cut at tt. Every setting was tried one change at a time against the former bench (maximum step 0.5 ns, reltol 1e-3, chgtol 1e-14, trtol 1), and judged against a 10 ps maximum-step run of the same cut (411 s of CPU, 11,702 time points: split 235.906 mV, access 2.25056 ns, energy 4.81662 pJ, bit_errors 0). A setting is kept only with split, access and energy within 1% of that run and no bit error.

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

Fewer device instances: the first cut's replica wordline with its 32 access-gate loads as one instance with m=32 (same W, L and junctions, scratch copy, former settings) gave the same figures to the last digit and the same 2,191 time points, 24 MB less memory and 134 against 147 s of CPU, within the spread of the machine. As four devices of W=3.36 um with the same gate area and junctions the figures moved (split 243.8 mV, rwl_lead 153.0 against 154.7 ps), since narrow-width effects no longer match. The repaired replica_wl (half-scale row driver) carries its 16 access-gate loads as two devices of W=3.36 um, one for the gates beside a low storage node and one for those beside a high node, and its lead is judged on the whole macro (rwl_lead_ps, section 2), not against a device-for-device copy. The saving of either form is a few of about 2,500 instances and does not show in the run times.

### Tolerance windows

The pattern benches hold the tight tolerances of [spice] (chgtol 3e-15, reltol 1e-3) only in a window around each timed read, and run the reset, the writes and the untimed reads at chgtol 1e-14 and reltol 2e-3. gen_pattern.tcl writes the windows into benches/pattern_fast.win and pattern_lv.win from the vector file, that is from the period, the strobe delay and the cycles flagged as timed, so they follow the pattern and not the edges of a particular circuit. Each .win file is a control block that stops the transient at every window edge (`stop when time > T`), sets the options and resumes. The deck includes it between pattern_probe.inc, which saves the nodes, and pattern_wave.inc, which writes the waveform. A stop stays armed once it has been met, so each is deleted before the next is set. The kit's model cards are unchanged.

The windows are placed as follows, in ns after the rising clock edge of each timed read.

| Mode | Strobe delay | Window | Placement |
|---|---|---|---|
| fast | 2.2 ns | 1.5 to 5.6 ns | 0.7 ns ahead of the strobe to 0.7 ns past the slowest access (4.89 ns at ss, -40 C) |
| low-voltage | 3.8 ns | 3.1 to 26.3 ns | 0.7 ns ahead of the strobe, through the access (8.22 ns at ss, -40 C) and through the precharge that ends the read half a period after the strobe |

The low-voltage window was first closed 6 ns after the strobe. The precharge at the end of each read then ran at the relaxed tolerances, and on the 11-cycle cut at tt the next read's split came out 1.00% above the reference of the step check (184.54 against 182.72 mV); through the precharge it is +0.61%. The longer window costs 15% more time points on the cut (2,807 against 2,445), since a quiet span takes the 2 ns maximum step at either tolerance.

The full pattern of each bench ran once at tt before and once after the windows (`signoff sim ... --corner tt --at temp=27`, extracted slice), on the read path before its revision (trim code 2). Each ran beside one other whole-macro run of this work and beside other users' runs, so the times carry a few percent of spread from the load. CPU time is the user and system time of the signoff sim command (/usr/bin/time), of which all but a few seconds is the ngspice run.

| Bench at tt | Time points before | CPU before | Time points after | CPU after | Change of CPU |
|---|---|---|---|---|---|
| pattern_fast | 24,213 | 874 s | 15,498 | 625 s | -28% |
| pattern_lv | 25,603 | 986 s | 19,043 | 809 s | -18% |

The figures of the same runs moved as follows.

| Figure | pattern_fast before | after | pattern_lv before | after |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| split_mv | 175.43 | 175.30 | 184.20 | 184.22 |
| access_ns | 4.0058 | 4.0089 | 5.5951 | 5.5981 |
| energy_pj | 5.4476 | 5.4518 | 5.4611 | 5.4622 |
| bl_min_mv | 395.65 | 392.38 | 393.66 | 384.96 |
| wl_open_ns | 0.57949 | 0.57975 | 0.57915 | 0.57908 |
| rwl_lead_ps | 42.064 | 41.919 | 42.516 | 42.233 |
| row_end_ps | 225.95 | 226.00 | 226.02 | 225.93 |
| latch_min_pct | 93.390 | 93.487 | 93.386 | 93.521 |

`make step-check` checks the windows. It runs the 11-cycle cut of each bench (gen_pattern.tcl -short, the reads that open the full pattern) at tt, at ss at -40 C (1.62 V, and 1.40 V in the low-voltage mode) and at ff, once with the windows and the bench's 2 ns maximum step and once at the tight tolerances throughout with bypass off and a 10 ps maximum step, and compares every printed figure. The cut is run for cost: its references take 7 to 8 min of CPU in fast mode and 22 to 24 min in the low-voltage mode, against 2 to 3 min with the windows. A figure must lie within 1% of its base. For split_mv, access_ns, energy_pj, wl_open_ns and latch_min_pct the base is the reference's own value, and bit_errors must be equal. bl_min_mv lies near zero or below it at the slow corners, so its base is the run's supply, the swing of a bitline. rwl_lead_ps and row_end_ps are differences of two edges and may lie near zero, so their base is the reference's wl_open_ns, the wordline pulse in which both of their edges fall (0.43 to 1.45 ns, so 4 to 15 ps).

On the present circuit (extracted slice, trim code 0, commit 426faff, whose netlists are those of the CI run of cbf22bf) every figure of the six cuts held, as the table below gives (windowed less reference); `make step-check` ran with JOBS=6 after CI, and build/step_check.md holds each value and run time. A windowed cut took 131 to 187 s of CPU, a reference 442 to 534 s in fast mode and 1,437 to 1,514 s in the low-voltage mode.

| Figure | Base of the 1% | fast tt | fast ss | fast ff | lv tt | lv ss | lv ff |
|---|---|---|---|---|---|---|---|
| split_mv | the reference value | +0.01% | -0.09% | +0.68% | +0.29% | +0.02% | +0.51% |
| access_ns | the reference value | -0.07% | +0.17% | +0.13% | -0.06% | +0.30% | +0.06% |
| energy_pj | the reference value | +0.03% | +0.12% | +0.16% | +0.01% | +0.02% | +0.06% |
| bit_errors | equal counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| bl_min_mv | the run's supply | +2.3 of 18.0 mV | -2.9 of 16.2 mV | +2.3 of 19.8 mV | +0.6 of 18.0 mV | -0.7 of 14.0 mV | -2.6 of 19.8 mV |
| wl_open_ns | the reference value | +0.11% | +0.04% | +0.18% | +0.08% | -0.03% | +0.18% |
| rwl_lead_ps | the reference's wl_open_ns | -0.2 of 3.7 ps | -0.7 of 6.2 ps | -0.4 of 2.6 ps | -0.1 of 3.7 ps | -0.6 of 10.6 ps | -0.5 of 2.6 ps |
| latch_min_pct | the reference value | +0.45% | +0.02% | +0.03% | +0.42% | +0.03% | +0.02% |
| row_end_ps | the reference's wl_open_ns | +0.2 of 3.7 ps | +0.4 of 6.2 ps | +0.1 of 2.6 ps | 0.0 of 3.7 ps | +0.6 of 10.6 ps | +0.0 of 2.6 ps |

The first step check, on the read path before its revision (trim code 2), held as well, with the largest relative difference +0.74% (split at tt, fast mode).

The reference runs with bypass off. With bypass on and a 10 ps step, the low-voltage cut at tt read bl_min 380.6 mV, while bypass off at 10 ps gave 403.2 mV, and the bench's tight settings with a 2 ns or a 0.2 ns maximum step, with bypass on or off, 401.8 to 402.6 mV. The discharged bitline of the unselected column, floating from the row's end to the precharge, drifted about 37 mV lower only with bypass and the 10 ps step together, and no window brings that back. With bypass off the reference's other figures moved by at most 0.13% (energy).

The windows have been checked against the 10 ps reference on the cut at these three corners only. The full patterns ran with them at every corner of the sign-off in the CI run of a0670f5 (section 2), and sf, fs and ss at 85 C have no reference run.

### CI

`.ci/run` on a clean clone of commit a0670f5 with HOME empty took 25 min 14 s of wall time on 8 cores and 158.3 core minutes of user and system time, and exited with 0. The tests passed (221 of 221), signoff/slice.toml ended SIGNOFF PASS, and signoff/vasram.toml SIGNOFF OPEN with 39 of 43 rows met, open on read_energy and on read_margin_wrong_fast, read_margin_late_fast and read_margin_wrong_lv, all four on signoff/pending. All three planted faults of signoff/vasram.toml were caught: the sense-enable domino foot tied on by sae_release (-0.429 ns at ss), TRIM1 and TRIM0 swapped by model_window_step (-63.5 ps at tt), and the sequencer's strobe-ending flops on the rising edge by sequencer_bench (2,314 failures). The slice's layout fault was caught by its LVS. The commits after a0670f5 change the README, the datasheet, the design review and signoff/pending, and one (be0a441) makes the energy, model and read-margin benches read signoff's settings through one procedure. After it the tests passed, the model bench and the read-margin bench at tt gave the figures of that run, and `make energy` ran to its end (4.975 pJ on the cut, against 4.974 pJ at commit 1b8e0fc, before the operating point came from a transient). `.ci/run` on a clean clone of 3e0d310, the last commit but this record, then exited with 0 with every figure of section 2 unchanged, in 25 min 48 s and 166.6 core minutes (9,872.8 s of user and 121.7 s of system time), so the sign-off costs 158 to 167 core minutes on this machine against the budget of 180.

`.ci/run` on a clean clone of b1cbe8b, which changes only the README, the datasheet and the design review after 3e0d310, exited with 0 with HOME empty. The tests passed (221 of 221), signoff/slice.toml ended SIGNOFF PASS and signoff/vasram.toml SIGNOFF OPEN on its spec check, and every planted fault was caught. The figures read from its values table (bit errors, access, splits, read energy, standby, access_lv_stretch, model_agreement, offset sigma, flow slacks, bridges, trim_step_sae, sae_release, model_window_step, reset, latch_min_fast) are those of section 2; its other figures were not read before its build folder was removed, and `signoff sim signoff/vasram.toml read_margin` on a clone of 65a862a, alone, gave the read-margin counts of section 2. The run took 42 min 42 s on 8 cores and 270.5 core minutes (16,037.2 s of user and 193.6 s of system time). Every pattern run took the time points of the table above and 1.6 to 1.9 times its time (pattern_fast 16 min 21 s to 19 min 24 s, pattern_lv 17 min 19 s to 22 min 6 s), and the reset bench at tt took 2 min 22 s in the run and 2 min 26 s alone on one core (`signoff sim`), so the machine ran slower per core; the budgets of 180 core minutes and of each pattern run stand on signoff/pending with these figures.

Two earlier runs of `.ci/run` on this revision gave the same verdicts. The run on a clean clone of 9525b84, the same netlists and benches with the operating point still found by Newton iteration and gmin stepping, took 30 min 15 s and 197.6 core minutes, and its figures differ from those of section 2 by less than 0.4 mV in every split and 3 ps in every access. A run on a0ffffc took 32 min 25 s and 190.8 core minutes, but `make margin` ran beside its first 25 minutes, so its time is not a measurement.

## 5. Open items

signoff/pending lists every row not yet met with its figure, and under keys with no colon every part not built yet. doc/design_review.rst holds the review findings and how each is covered, and doc/failures.md the design failures met so far.

## 6. Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; bit.sp, array.sp and vasram.sp are the levels above the slice, and neighbour_column.sp the schematic column beside each slice |
| layout/ | the Magic script of the slice, the script that draws its picture, and the script that extracts it in the PDK's capacitance styles for the wiring crossings |
| rtl/ | sequencer and its co-simulation wrapper |
| model/ | the timed real-number model of the macro |
| flow/ | the sequencer's stock OpenROAD flow: script, settings, constraints and timing |
| benches/ | ngspice decks, the pattern generator and the pattern measurement, the reset bench's co-simulation top and its bridges, the trim search, the read-margin bench, the model bench (benches/model/), the sequencer's testbenches and the datasheet plots |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| tests/ | tests of the pattern measurement, the energy by block group, the reset bench's generator, the trim search, the model's parameter reader and the model bench's parsing, their cases, and the deliberate test bugs: tests/patches holds the run-once patches of the design review with their runner, tests/faults the planted faults that the sign-off applies (an open bitline in the layout, signoff/slice.toml; the sense-enable domino foot tied on, TRIM1 and TRIM0 swapped in the sense-enable chain, and the sequencer's strobe-ending flops on the rising edge, signoff/vasram.toml) |
| doc/ | the datasheet with its plots, design review table, design failures, the committed runs of the trim sweep and the crossings, and the picture of the slice's layout |
