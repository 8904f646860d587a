=======================
vasram design review
=======================

1. Findings
===========

The plan of the macro was reviewed against the specification before any circuit existed, and the findings R1 to R9 were folded into it. A second reading added the case C1, and a second round on the first cut's netlists and waveforms gave R10 to R18. R19 is the routed sequencer's delay, which changed the plan, and a review of that revision (with the model, trim search and flow) gave R20 to R27. The review of the revision after the drawn slice gave R28 to R40, and the review of the rebuilt read path gave R41 to R49, all of which the table holds. R42 and R44 are met only by the slice drawn at the column pitch, and R43 by a chain that holds its stages past the selected tap, neither of which is built yet. The table below gives, for each finding, the case that fails, its severity, the fix that the design carries, the run or test that covers it, and its state. Unless a row names another run, its figures come from the sign-off run of section 2, in which the column slice is simulated from its extraction in all eight bits and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run or test
     - State
   * - R1
     - With SAE as the only control, the latch-node precharge and the isolation devices are on while the split develops, so the latch sees half of it, and in a write the pulled-down data line drags Q low enough to set the SR latch.
     - high
     - Latch nodes precharged by PRE_N alone. ISO is NAND3(FIRE_N, WRE_N, HOLD_N), so the isolation devices are off from the sense enable to the end of the read and from the start of a write until the precharge has begun (R12).
     - bit_errors counts every DOUT bit that moves in a write cycle, and the last two cycles of both pattern benches write the complement of the word on DOUT and read it back. The offset bench includes the precharge and isolation devices.
     - met: no bit error in either pattern bench at any corner
   * - R2
     - Reading 0, 1, 2, ... moves DOUT only on leg-1 reads, so a fault that blocks SAE for A[0] = 0 scores no error and leg 0 is never timed.
     - high
     - Reads in complementing order (fast 1, 0, 2, 3, 5, 4, ...; low-voltage 0, 1, 3, 2, ...), so every read moves all eight outputs.
     - tests/patches/r2_sae_leg0.patch on pattern_fast at tt, 27 C, run once with tests/run_patch.sh after the read-path repair, and again after the column select moved to A_Q[0] alone and the row end to ROW_END (commit b15d57f, trim code 1)
     - caught both times: 76 bit errors and no split or access figure. The 128 of a leg-0 read that fails in every bit is not reached, because the patch blocks the read strobe at the chain, which also holds back the row end: the wordline stays open for the whole phase (wl_open_ns 5.10, and 5.03 on commit b15d57f), the data line falls to ground (bl_min_mv -119) and, with ISO low, pulls its latch node far enough to set the output latch, so 52 of the 128 leg-0 bits still read right.
   * - R3
     - A chain and a wordline that both start at WL_EN leave a window that is their difference, which collapses at fs.
     - high
     - The chain starts at the far end of the replica wordline (a seventeenth, half-scale driver with the row's gate load), so the window is the tap delay alone.
     - split_fast and split_lv at fs and sf, run with the corners in CI
     - met: split 141.8 mV (fast) and 146.8 mV (low-voltage) at fs, 210.1 and 179.2 mV at sf, with trim code 2
   * - R4
     - A wordline open for the whole phase discharges every bitline of the row, and the switching nets were left out of the energy budget.
     - high
     - The read row closes on ROW_END, from a domino merge on the sense enable's own tap, through the B predecoder (R29, R37). pattern_fast prints energy_pj, bl_min_mv, wl_open_ns and row_end_ps.
     - pattern_fast at tt
     - partly met: the read costs more than 4 pJ (R28)
   * - R5
     - A small uncapped step makes the low-voltage pattern very long, and the CPU table left out several checks.
     - high
     - Maximum step 2 ns in both pattern benches, with bypass=1 and chgtol 3e-15 for every simulation, checked against 10 ps on the 11-cycle cut that gen_pattern.tcl -short writes.
     - measured times and time points in the README, section 4; the step check on the 11-cycle cut at tt
     - step check met on the repaired circuit: split +0.64%, access -0.16%, energy -0.02% against a 10 ps maximum step (11-cycle cut of pattern_fast, tt, extracted slice). The pattern runs take 21 to 29 min each, and their budgets stay on signoff/pending (R14).
   * - R6
     - Benches that start from the operating point leave cells at the written value, so a write path too weak to flip a full-rail cell still passes.
     - medium
     - Every cell starts by .ic at the complement of what its bench writes (benches/pattern_fast.ic, benches/pattern_lv.ic).
     - tests/patches/r6_weak_write.patch on pattern_lv at sf, -40 C, 1.40 V, run once with tests/run_patch.sh; it narrows the schematic's write driver and the drawn one alike
     - caught: 144 bit errors after the read-path repair
   * - R7
     - A TRIM change while the chain is still high can raise SAE outside a read.
     - medium
     - RD_EN is the foot of the domino node FIRE_N that merges the taps, and its precharge, so no tap can fire SAE once a read has ended.
     - benches/trim_step.sp: a low-voltage read ends at CLK fall, and TRIM steps from 2 to 7 through 10 kohm at CLK fall plus 2.2 to 4.6 ns; row trim_step_sae (at most 10% of the supply) and row sae_release (SAE falls before the replica wordline) at ss, -40 C, 1.40 V. The planted fault tests/faults/sae_foot_tied_on.patch ties the foot on and must fail sae_release.
     - met: peak 0.055% over the five step times, SAE released 0.52 ns before the replica wordline; the fault is caught by the sign-off
   * - R8
     - A read SNM budgeted at typical leaves the worst mismatch sample near the limit at fs, 85 C, 1.40 V.
     - medium
     - Cell ratio 3 (PD 1.26/0.18 against PG 0.42/0.85).
     - snm at all five corners, at 1.40 and 1.62 V, with 30 samples each, run with the corners in CI
     - met: worst of 30 samples 354.7 mV at sf, 1.40 V and 428.6 mV at sf, 1.62 V; 440.7 mV at fs, 1.40 V
   * - R9
     - Bridge levels set for 1.8 V overdrive or underdrive the gates at 1.40 and 1.98 V.
     - medium
     - The bridges take their output level from the running supply and their thresholds at 40% and 60% of it.
     - standby prints seq_io_ua apart from the total; bridges.sp checks the thresholds and the high level at 1.40 and 1.98 V, as project rows at every corner
     - met: seq_io_ua 0.051 of 0.146 uA at ff; thresholds within their rows and high-level error 0 mV at every corner, at 1.40 and 1.98 V
   * - C1
     - With the checkerboard, every word is 0x00 or 0xFF and depends only on A[1] xor A[0], so a row decoder that ignores A[4:2], two rows selected together, or swapped data bits all pass.
     - high
     - The measurement counts a bit error for every wordline other than WL[A[4:1]] that rises in a cycle, and for the selected one that does not. Both benches also write and read back 0x0F (address 5), 0x33 (address 22) and 0x55 (address 12), for bit_errors only.
     - tests/patches/row_decoder_alias.patch on pattern_fast at tt, run once on the first cut; measurement tests errors-1.4 and errors-1.5 on synthetic waveforms
     - caught: 128 bit errors (pattern_fast, tt, first cut; not run again after the repair); the measurement tests pass
   * - R10
     - The cell (PG 0.42/0.18) reads with about 150 uA at tt, every bitline of the open row falls to 0 to 0.26 V, and a read costs 4.84 pJ.
     - high
     - PG lengthened to 0.85 um (58.9 uA at tt, 1.80 V), the row closed by SAE_N in each wordline driver, the precharge, equalizer and mux legs halved.
     - pattern_fast at tt: energy_pj, bl_min_mv, wl_open_ns; row read_energy
     - open: 5.45 pJ against 4, bl_min_mv 396, wl_open_ns 0.580. read_energy stays on signoff/pending with the breakdown and three attempts (vasram design failures, section 15).
   * - R11
     - With the window already about 170 ps at code 0, code 0 gives 150 to 268 mV everywhere, so the trim has nothing to do.
     - high
     - The tap merge is a footed domino node on two chains of non-inverting pairs, so a code is about one stage.
     - make trim-sweep: slice_read over the eight codes at ss, -40 C and 85 C, at 1.62 and 1.40 V, and at tt (README, section 2)
     - met: code 0 falls short of 130 mV at ss, 85 C in both modes (95.0 mV at 1.62 V, 101.9 mV at 1.40 V), and code 2 is the lowest that reaches it
   * - R12
     - At the end of a write the isolation devices open while the written data line is still at 0 V, and a latch node falls to 52% of the supply.
     - high
     - HOLD_N = NAND(ISO, PRE_N) keeps ISO high from the start of a write until the precharge has started.
     - both pattern benches print latch_min_pct; rows latch_min_fast and latch_min_lv (at least 80%) at every corner
     - met: lowest 90.4% (pattern_fast, ff) and 90.5% (pattern_lv, ff)
   * - R13
     - The replica wordline leads the selected one by 156 ps at tt, because its copy stages carry no predecode-line load.
     - medium
     - The replica's enable and predecoder copies carry the predecode lines' load, and its row driver is a half-scale copy with half the row's gate load.
     - both pattern benches print rwl_lead_ps at every corner
     - met: 41.8 ps at tt (at most 50); 37 to 103 ps over the corners, the most at ss, 85 C, 1.40 V
   * - R14
     - The whole sign-off takes about 260 core minutes, so CI would take about 130 min on 2 cores.
     - high
     - The access rows take their cold end from the ss corner's own run; bypass=1, a 2 ns maximum step and only the probed nodes saved.
     - the README records the core minutes of the whole sign-off with the extracted slice
     - open: 271.1 core minutes for the whole of .ci/run on a clean clone with the model, trim search and flow (225.0 before them, 291.5 for a sign-off beside other runs), against 180; budget_ci_time stays on signoff/pending
   * - R15
     - The offset bench drives SAE, ISO and PRE_N from ideal sources and leaves Q and Q_N without the output latch.
     - medium
     - SAE, ISO and PRE_N come through gates of kit devices sized like their drivers in the macro, each loaded with its wire and the other seven bits' gates, and Q and Q_N carry the output latch with 20 fF on DOUT.
     - offset_sigma at every corner, 30 samples, at 1.40 and 1.98 V
     - met: sigma 8.42 to 9.20 mV, the most at ss, 1.40 V (limit 15 mV); the budget of about 7 mV stays on signoff/pending
   * - R16
     - The plan's energy items give 3.44 pJ against 4.84 measured, and a long access device adds wordline load.
     - high
     - Budget from the measured breakdown, precharge and mux legs halved, read current from the top of its range, wordline driver sized for its load (N 3.0, P 6.0 for 16 cells and 10 fF of wire).
     - pattern_fast at tt, read_energy
     - open: as R10
   * - R17
     - A long access device keeps a third of its current at ss, 1.40 V, -40 C while the chain slows by two, and the low-voltage mode finds no code.
     - high
     - Code-0 path and step sized from the eight-code sweep, with a straight line fitted to split against SAE time at tt and at ss.
     - make trim-sweep at ss, both modes, both temperatures, and at tt
     - met: at ss, 1.40 V, -40 C every code reaches 130 mV (159.5 mV at code 0) and at 85 C code 2 does (146.2 mV); the low-voltage mode reaches 130 mV at code 2, not at about code 5 as planned, and keeps five codes of range above it
   * - R18
     - The drawn column extracts lighter than the neighbour's 15 fF estimate, so a code found on the drawn column is short on the neighbour's reads.
     - high
     - slice_read reads a 0 and a 1 through both mux legs, and the neighbouring column's bitline wire (9 fF each) is set from the drawn column's extraction, 12.2 fF a bitline less the stretch that runs through the slice's mux row, which the slice itself carries.
     - row slice_split in signoff/slice.toml (at least 100 mV, tt, ss and ff, both modes); split rows of the pattern benches on the extracted slice
     - met: slice_split 155.7 mV worst (ff, 1.98 V); the leg-1 reads are the smallest at ss

   * - R19
     - The plan gives the co-simulated sequencer 0.8 ns, one flop's clock to output at the slow Liberty corner, but the routed sequencer takes 2.92 ns at ss_n40C_1v60 with the 5% derate (clock tree, flop, XOR, the OR forming WL_EN, port buffer), so every access figure was 2.1 ns short.
     - high
     - WL_EN and PRE_N from a toggle pair of their own, one XOR after the flops; outputs without port buffers; the testbenches give the sequencer 2.2 ns in fast mode and 3.8 ns in the low-voltage mode at every corner.
     - flow (rows sequencer_clk_to_out and sequencer_clk_to_out_lv); access_fast and access_fast_hot
     - met: 2.122 ns at ss_n40C_1v60 and 3.702 ns at ss_n40C_1v40; access 4.893 ns at ss, -40 C and 4.859 ns at 85 C (limit 5 ns)
   * - R20
     - The pin window (stable 0.5 ns around the rising edge) is checked nowhere: the flow times the inputs from the falling edge, and at ss_n40C_1v40 the clock tree's latency can exceed an unbuffered input's hold.
     - high
     - The flow times CE, WE, A and D against the pin window and RST_N against a release in the low phase. The window's setup grows to 3.0 ns, because through CE's enable mux the flops need about 1.2 ns at ss_n40C_1v60 and 2.4 ns at ss_n40C_1v40; the hold stays 0.5 ns and is reported at the low-voltage corner.
     - flow (rows flow_slack_slow, flow_slack_fast and sequencer_hold_lv)
     - met: slack 0.078 ns slow and 0.325 ns fast, hold 0.184 ns at ss_n40C_1v40
   * - R21
     - A reset in the middle of a write clears A_Q and D_Q about one XOR delay before WL_EN and WR_EN fall, which could open row 0 with the data 0x00; the co-simulation moves every output with one delay and cannot show it.
     - medium
     - Proposed: RST_N into the timing block, so that it ends the row enable and WRE ahead of the sequencer's outputs, and a transistor case with reset in the middle of a write.
     - none yet
     - open: RST_N now ends the strobes through their gate (R33), but no bench or timing figure compares that with the clear of A_Q and D_Q; the datasheet asks for reset between accesses (sections 2 and 10)
   * - R22
     - The model's stage delays come from one read-path deck, so their sum is that deck's own access, and the fixed 2.2 ns of the sequencer is most of the compared figure; the model's split is 2.4 times the transistors'.
     - medium
     - Proposed: separate block benches for the chain, the sense amplifier with a given split and the row driver with its load, the comparison taken from WL_EN, and the split judged as well.
     - model at tt
     - open: model_agreement 0.22% as built; the datasheet states both limits (sections 8 and 10)
   * - R23
     - The plan's access budget is not revised, and 4.893 ns leaves 107 ps; the bridges drive 100 ps edges where the unbuffered XOR ramps in about 0.3 ns at 1.60 V.
     - low
     - The datasheet gives the read's stages from the model bench (section 4); the co-simulated delay stays 0.08 ns above the routed one.
     - access_fast, model
     - open: budget_access_ss stays on signoff/pending; the bridges keep their 100 ps edges
   * - R24
     - With the strobes 2.2 ns after the clock, a TRIM change in the low phase can fall while SAE is still high.
     - low
     - The domino merge cannot fire again until RD_EN has fallen and its foot is off, and the pin rule now asks for TRIM changes between accesses.
     - trim_step (rows trim_step_sae and sae_release)
     - met: SAE peak 0.055%, release 0.521 ns at ss, 1.40 V
   * - R25
     - DOUT stability in a write is still judged from clock edge to clock edge, though the write now runs 2.2 ns past the next edge.
     - low
     - A write's outputs and latch nodes are judged over its strobes (strobe_ns in the vector files), with a test case whose outputs move after the next clock edge.
     - tests/measure_pattern.test (errors-1.3a, latch-9.5); bit_errors of both pattern benches
     - met: no bit error at any corner
   * - R26
     - A reset pulse shorter than the latch nodes' restore (about 3.5 ns at ss, -40 C) during a read can let DOUT be set again to the read data.
     - low
     - RST_N is to be held low for at least one clock period.
     - none
     - open: a rule of the datasheet, not simulated
   * - R27
     - The sequencer testbench's delays add up to exactly 5.0 ns, the half period, so DOUT moves in the instant the clock falls.
     - low
     - The timing file adds up to 4.9 ns.
     - sequencer (row sequencer_bench)
     - met: no failure
   * - R28
     - A read costs 5.468 pJ (make energy, cut, tt, commit 152056d), against the limit of 4 pJ, and 63% of it goes to the periphery's control nets and seq_io, not to the bitlines.
     - high
     - Every block group has a budget computed from its loads (R36). The read row ends from the sense-enable chain (R29, R37), the column select follows A_Q[0] (R30), the replica wordline is scaled down, the seq_io receivers are at minimum size, and one long-channel inverter replaces the three of the address settle delay, since WL_EN leaves the sequencer through an XOR and a gate after its flops and so follows A_Q (access at tt 3.939 ns on the cut, 4.071 ns before). The slice at the column pair's pitch (R31) is to bring down the rest.
     - make energy: the energy of each block group beside the run's energy_pj; read_energy on the redrawn, extracted slice
     - open until the slice is redrawn: 4.80 pJ a read (pattern_fast, tt, extracted, CI run of cbf22bf), 4.806 pJ on the cut (make energy, commit 426356a). read_energy stays on signoff/pending.
   * - R29
     - A read row stays open well after the sense enable: the selected row falls below 0.4 V 225 ps after SAE crosses half the supply (cut, tt, trim code 2, commit 152056d), and the bitlines keep falling after the split has been sensed.
     - high
     - The row ends on ROW_END from the sense-enable chain (R37). SAE_N drives no row gate. It drops the row enable (WLE) in the timing block and holds it low until the replica wordline falls, so the row cannot reopen when END_N is precharged at the end of the read.
     - row_end_ps of both pattern benches, the largest delay over the timed reads from SAE at half the supply to the selected row below 0.4 V; row row_end_fast, at most 60 ps at tt
     - met: 31.7 ps at tt, 23.3 to 36.9 ps over the other corners in fast mode and 0.3 to 53.2 ps in the low-voltage mode (pattern benches, extracted, trim code 0, CI run of cbf22bf)
   * - R30
     - The column select pulses on every access, although it only has to follow A[0], and costs 0.417 pJ a read (make energy, cut, tt, commit 152056d).
     - medium
     - SEL0/SEL0_N and SEL1/SEL1_N are decoded from A_Q[0] alone, so they move only when A[0] changes, while the data lines are still precharged. The timing block's SELEN and the select NANDs are removed, and the drivers are sized to their loads (1.0/2.0 for 16 um of NMOS gate, 1.5/3.0 for 32 um of PMOS gate).
     - column select group of make energy; tests/patches/r2_sae_leg0.patch
     - met: 0.148 pJ a read against the budget of 0.21 pJ (make energy, cut, tt, commit 426356a). The R2 patch still gives 76 bit errors (R2).
   * - R31
     - The slice is 17.46 x 83.02 um for a column pair of 8.44 um, so 45% of its area is empty and eight slices cannot abut. The channel router gives Q 41 um of m1 and a 10 um m2 bus.
     - high
     - Slice at the pitch of the column pair: the periphery within two bitcell widths in rows stacked under the column (column precharge, mux legs, data-line precharge, sense amplifier, write driver), control and supply rails edge to edge, the bitline pins of both columns at the top edge, and at most 4 fF of wire on Q and on Q_N.
     - make layout prints the slice's width and the wire capacitance of Q, Q_N, DL, DLB, BL and BLB from the extraction
     - open until the slice is redrawn
   * - R32
     - The sense routing is not mirrored: on the extraction SAE couples 0.25 fF to Q and 0.88 fF to Q_N, and PRE_N 0.42 fF to DL and 1.05 fF to DLB. The offset bench around the whole slice gives +43.2 and +30.0 mV (DOUT held low and high) against +6.1 and -20.8 mV on the schematic, and no sign-off figure sees it, because the offset bench holds the schematic sense amplifier.
     - high
     - Sense amplifier and data lines drawn mirror-symmetric about the pair's centre line. SAE, PRE_N and D stay clear of the latch nodes and data lines or couple equally to both sides of each pair, within 10%.
     - nominal offset bench on the extracted slice, driven through the mux legs, at every corner at 1.40 and 1.98 V; a project row within 5 mV
     - open until the slice is redrawn; the bench and its row are not built
   * - R33
     - The flow buffers RST_N to the three falling-edge flops for removal, so after an odd number of accesses a reset clears each toggle pair apart, and the XOR pulses WL_EN, RD_EN and WR_EN after A_Q and D_Q have cleared: 0.40 ns at ff_n40C_1v95, 1.18 ns at ss_n40C_1v60 and 2.23 ns at ss_n40C_1v40. With the 1.18 ns in the co-simulation at ss, -40 C, 0x00 was written over word 0.
     - high
     - RST_N gates the three strobes after the XOR gates, mapped into XNOR2 and NOR2B so that the clock to output is unchanged; A_Q and D_Q keep their clear. The flow prints the skew between the clears.
     - reset (row reset_bit_errors), with the falling-edge clears 1.26 ns late in the co-simulation; tests/patches/reset_ungated.patch at ss
     - met: 0 bit errors at all five corners; with the gate removed, 8 bit errors at ss (word 0 read 00); skew 1.255 ns at ss_n40C_1v60
   * - R34
     - At ss_n40C_1v40 the flow judges the hold and the clock to output, but not the inputs' setup to the registers nor the recovery of the clears.
     - medium
     - The flow times the preset and clear arcs, with the assertion of RST_N a false path, and prints the worst setup slack to a register and the worst recovery slack at each Liberty corner.
     - flow (rows flow_setup_lv and flow_recovery_lv)
     - met: 0.143 ns and 1.204 ns at ss_n40C_1v40
   * - R35
     - One pattern run costs 16 to 25 min of CPU, because the whole run holds the tolerances (chgtol 3e-15, reltol 1e-3) that only the timed reads need; the full pattern_fast at tt took 874 s with 24,213 time points.
     - medium
     - gen_pattern.tcl writes tolerance windows from each vector file (benches/pattern_fast.win, pattern_lv.win): the tight tolerances from 0.7 ns before each timed read's strobe to 3.4 ns after it in fast mode and to 22.5 ns after it in the low-voltage mode, through the precharge that ends the read, and chgtol 1e-14, reltol 2e-3 elsewhere. The PDK's model cards are unchanged.
     - the pattern runs' time in the CI run; the step check of R38
     - partly met: pattern_fast at tt took 625 against 874 s of CPU on the read path before its revision (README, section 4), and one pattern run took 11 to 17 min (fast) and 12.5 to 15 min (low-voltage) in the CI run of cbf22bf, against 10 and 13 min; the whole of .ci/run took 195.7 core minutes and 32 min 39 s, and 176.9 core minutes and 29 min 39 s in a second run on 3fce094, against 180 core minutes and 35 min. The budgets stand on signoff/pending.
   * - R36
     - The revision's first budget counted 0.10 pJ for the column select and 0.20 pJ for the latch nodes, but the pattern changes A[0] on every second read (0.21 pJ), and each read pulls one latch node of about 13 fF a bit to ground (about 0.34 pJ).
     - high
     - Budgets computed from the loads of the revised circuit, 3.76 pJ in all, and every line rechecked on the drawn slice.
     - make energy on the cut at tt, each group against its budget
     - open until the slice is redrawn. Of the lines that this revision's circuits set, the column select (0.148 pJ, R30) and seq_io (0.194 against 0.20 pJ, with PRE_N and WR_EN from light drivers) meet their budgets. The sense-enable chain takes 0.893 pJ against 0.55 pJ, because the row end's second merge and ROW_END's load on the B predecoder count here and the chain toggles every stage in every read. The replica wordline takes 0.180 against 0.10 pJ, because a quarter-scale predecoder copy lost tracking at ss (vasram design failures, section 23). The wordline drivers take 0.302 against 0.28. The predecoders take 0.254 against 0.20, because the B line carries the wider PB pull-ups and the ROW_END pull-downs. The lines that the redrawn slice must bring down stand at 1.103 pJ for the timing block (budget 0.75), 0.690 for the sense amplifier with its latch-node precharge (0.47), 0.517 for the output latch (0.45), 0.365 for the column precharge (0.40, met) and 0.161 for the data-line precharge (0.15). These figures come from make energy on the cut at tt, commit 426356a, and stand on signoff/pending (budget_energy_groups).
   * - R37
     - From the SAE tap, a row end through the B predecoder, its line, the row NAND2 and the row inverter has four stages, while the three-stage NAND3 row end took 225 ps (R29) and the row inverter alone needed about 100 ps to pull 35 fF to 0.4 V.
     - high
     - END_N, a second footed domino merge on FIRE_N's tap and selects, with legs of 2.0 um (twice FIRE_N's) and only its inverter as load, falls well ahead of FIRE_N, whose ISO gate and SAE driver hold SAE back. Its inverter drives ROW_END into predecoder_end, where each B line is a NOR of its NAND3 and ROW_END and the four NORs share the PMOS that ROW_END gates. The row driver is a NAND2 of PA and PB (PB pull-up 3.0 um) with a 5.0 um pull-down.
     - as R29; the versions that missed are in vasram design failures, sections 20 to 22
     - met (R29)
   * - R38
     - Windows around the timed reads leave the write cycles, and with them latch_min_pct, the DOUT hold through a write and the write itself, at the relaxed tolerances.
     - medium
     - Every printed figure of both pattern benches is checked against a 10 ps maximum step at the tight tolerances with bypass off, and a window is widened until the figure holds within 1% (the low-voltage window runs through the precharge for that reason).
     - make step-check: the 11-cycle cut of each pattern bench at tt, ss at -40 C and ff, 54 comparisons (split, access, energy, bit errors, bl_min, wl_open, rwl_lead, latch_min and row_end), bases as in README, section 4
     - met: all 54 within 1% on the present circuit (commit 426faff, trim code 0); the largest relative difference +0.68% (split, fast mode, ff). sf, fs and ss at 85 C have no reference run.
   * - R39
     - Without a clear on A_Q and D_Q, RST_N held low from power-up with the clock stopped leaves 13 outputs unknown in the Icarus reset run.
     - medium
     - A_Q and D_Q keep their asynchronous clear, and the gated strobes end the access.
     - sequencer (row sequencer_reset); reset
     - met: 0 unknown outputs; 0 bit errors in the reset bench
   * - R40
     - The offset mismatch run on the whole extracted slice (about 130 devices, 300 runs) would cost about 50 core minutes and bring the whole sign-off to about 207 core minutes, against 180.
     - medium
     - The 30-sample mismatch run stays on the schematic sense amplifier with the output latch as its load, and a nominal bench judges the drawn one (R32).
     - the whole sign-off's core minutes on a clean clone
     - open until the slice is redrawn: the nominal bench is not built, and the core minutes of this revision are not measured (R14 holds the last figure)
   * - R41
     - The latch decides while its isolation devices are still on, on 14 to 43 mV of latch-node split at ff against 81 to 126 mV on the data lines, and no row measures what a read tolerates; a forced 60 mV flips a read of 1 at ff.
     - high
     - The decision point is a defined overlap: ISO and SAE both start from FIRE_N, and the data lines feed the latch for 72 to 145 ps (slice_read's iso_lag_ps, from ff to ss at 1.40 V) after SAE crosses half the supply. Isolation off ahead of SAE added 200 to 330 ps to the access at ss, 1.62 V (vasram design failures, section 25). The pattern benches and slice_read print the data-line and latch-node splits when SAE passes 0.5 V, with their ratio, and the read-margin bench forces 70 mV against every read.
     - read_margin (rows read_margin_wrong_fast, read_margin_late_fast, read_margin_wrong_lv, read_margin_late_lv) at every corner in both modes; ``make margin``
     - open: with 70 mV forced, the read of 1 through mux leg 1 reads wrong at tt, ff, sf and fs in both modes and late at ss in fast mode on the channel-routed slice, which leans 47.5 to 65.0 mV toward reads of 0 (``make margin``); the slice drawn at the column pitch is to meet the rows
   * - R42
     - PRE_N's release leaves the complement side 13 to 28 mV above the true side before the row opens.
     - high
     - Couplings to the two sides of each pair within 5% on the slice drawn at the column pitch.
     - split_0_mv and split_1_mv of the pattern benches and slice_read; ``make margin``'s systematic offset
     - open: the channel-routed slice gives split_0 195.2 mV against split_1 122.3 mV at ff (pattern_fast), and ``make margin`` puts the drawn systematic offset at +47.5 to +65.0 mV against 5 mV
   * - R43
     - The sense-enable chain switches every stage in every read.
     - medium
     - Stages past the selected tap held still.
     - ``make energy``'s sense-enable lines; trim_step's rows and model_window_step
     - open: not built; the chain takes 0.894 (0.515 in the chains, tap select, row end and SAE_N, 0.379 in the FIRE_N merge and SAE driver, ``make energy`` at commit 1b8e0fc) pJ a read at tt
   * - R44
     - Q and Q_N couple 2.09 fF to each other and DL and DLB 1.58 fF.
     - low
     - The mirrored slice at the column pitch keeps the pairs apart.
     - ``make layout``'s couplings
     - open: the slice is not redrawn
   * - R45
     - The output latch loads Q and Q_N unequally and with the value it holds (+6.1 and -20.8 mV on the schematic).
     - high
     - Each latch node drives one of two identical inverters into a NOR SR latch, so both carry 1.68 um of gate whatever DOUT holds (vasram design failures, section 26).
     - offset with DOUT held low and held high (``signoff sim ... offset --samples 0 --at dout_held=0`` and ``=1``) at tt (1.40, 1.80 and 1.98 V), ss and ff
     - met: -0.07 mV with DOUT held low and with DOUT held high at tt, ss and ff (offset bench, commit 26a5ca5, whose drivers follow the macro's FIRE_N, SAE and ISO); the bench before that change gave -0.07 and +0.07 mV at tt at 1.40, 1.80 and 1.98 V, at ss and at ff
   * - R46
     - Making ISO lead SAE costs about 0.22 pJ a read, nearly the whole margin under the limit.
     - high
     - ISO keeps its 4 um pull-up, since the isolation devices turn off after SAE. ``make energy`` gives the ISO driver and the FIRE_N merge with the SAE driver lines of their own, with budgets of 0.20 and 0.25 pJ inside the 3.76 pJ total.
     - ``make energy`` (commit 1b8e0fc, the netlists of the CI run)
     - open: the ISO driver takes 0.233 pJ and the FIRE_N merge with the SAE driver 0.379 pJ at tt (budget_energy_groups)
   * - R47
     - Holding SAE back until ISO is off costs about 155 ps of the 202 ps left at ss, and a delay in SAE's path turns sae_release negative.
     - medium
     - SAE is not held back. Gating its rise on ISO at the far end of its track, with its fall on FIRE_N, cost 200 to 330 ps at ss, 1.62 V, -40 C on slice_read (vasram design failures, section 25).
     - access_fast and sae_release
     - met: access 4.703 ns at ss, -40 C, sae_release 0.109 ns at ss, 1.40 V
   * - R48
     - A read-margin row that counts errors passes with a swapped sign or a half-size source, and counts a late read as right.
     - medium
     - The bench's netlist edit fails unless it moves exactly the two unit devices whose gate is Q and whose other channel terminal is Q_N. Every run checks that the gate sits the forced value from Q at every SAE and that PRE_N is low at each change of sign. At tt a control run in each mode forces twice its own split and must read wrong. Late reads (DOUT within neither rail's 10% at the end of the high phase) are counted apart. The forced value is six times the offset run's worst sigma (10.19 mV) rounded up to 10 mV, 70 mV.
     - read_margin_control_fast, read_margin_control_lv and read_margin_forced; tests/read_margin.test
     - met: each control run at tt read all four reads wrong, and the forced value stands at 70 mV at every corner
   * - R49
     - Twenty more slice_read runs take the sign-off over 180 core minutes in both of the developers' runs.
     - high
     - One run a corner and mode with the source changing sign before each read, two control runs at tt, about 4.3 core minutes in all. The trim search simulates code by code and stops at the first code that meets 130 mV at both temperatures (56 s against 8 min 38 s at ss).
     - the whole sign-off's core minutes on a clean clone
     - met: the whole of ``.ci/run`` on a clean clone of a0670f5 used 158.3 core minutes and 25 min 14 s on 8 cores, after the whole-macro benches took their operating point from a transient (197.6 core minutes on 9525b84 before that)
   * - R50
     - The standby figure leaves out the sequencer's standard-cell leakage.
     - low
     - The datasheet and the README name it the transistor blocks' VDD and VDDS current.
     - standby
     - met in the documents; no run measures the cells' leakage

2. Runs
=======

The run-once patches are kept in tests/patches/, each beginning with lines that say it is a deliberate test bug. tests/run_patch.sh copies the committed tree to a temporary folder, applies the patch there, redraws the slice and runs one bench with ``signoff sim``; the product itself is never patched. The R2 and R6 runs were made after the read-path repair, on the extracted slice, with ``--corner tt`` and ``--corner sf``; their second run at 85 C was stopped unfinished and is not counted. The corner figures come from one ``signoff run signoff/vasram.toml`` of this revision, and slice_split from one ``signoff run signoff/slice.toml``. The R33 patch, tests/patches/reset_ungated.patch, ran once with ``tests/run_patch.sh tests/patches/reset_ungated.patch reset ss`` (1.62 V, -40 C, extracted slice); the figures of R33, R34 and R39 come from ``signoff sim`` of the reset bench at each corner, of the flow and of the sequencer bench on the gated sequencer.

The figures of R41 to R49 come from the CI run of a0670f5, unless a row names ``make energy`` (commit 1b8e0fc) or ``make margin`` (commit db9552c), both on the netlists of that run. The candidates that turned the isolation devices off ahead of SAE ran slice_read on copies of run folders and are not in the repository (vasram design failures, section 25).

The cut in R28 to R30, R36 and R37 is the 11-cycle cut of pattern_fast (``gen_pattern.tcl fast -short``, five timed reads) in fast mode, with the column slice from its extraction and every other block from its schematic. It ran on commit 152056d before the read-path revision, and ``make energy`` gives the energy of each block group on the same cut at tt, 1.80 V, 27 C (commit 426356a after the revision, trim code 0). The other figures of these rows come from the CI run of cbf22bf.
