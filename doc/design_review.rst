=======================
vasram design review
=======================

1. Findings
===========

The plan of the macro was reviewed against the specification before any circuit existed, and the findings R1 to R9 were folded into it. A second reading added the case C1. The table below gives, for each finding, the case that fails, its severity, the fix that the design carries, the run or test that covers it, and its state. Every figure comes from the schematic view, since no block is drawn yet.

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
     - Latch nodes precharged by PRE_N alone. ISO is NAND(SAE_N, WRE_N), so the isolation devices are off from SAE to the end of the read and for the whole write.
     - bit_errors counts every DOUT bit that moves in a write cycle, and the last two cycles of both pattern benches write the complement of the word on DOUT and read it back. The offset bench includes the precharge and isolation devices.
     - met: no bit error at tt in either bench, nor at any other corner
   * - R2
     - Reading 0, 1, 2, ... moves DOUT only on leg-1 reads, so a fault that blocks SAE for A[0] = 0 scores no error and leg 0 is never timed.
     - high
     - Reads in complementing order (fast 1, 0, 2, 3, 5, 4, ...; low-voltage 0, 1, 3, 2, ...), so every read moves all eight outputs.
     - tests/patches/r2_sae_leg0.patch on pattern_fast at tt, run once with tests/run_patch.sh
     - caught: 76 bit errors and no access figure (pattern_fast, tt). The other 52 leg-0 bits still read right, because with SAE blocked ISO stays low and the discharged data line pulls its latch node down far enough to set the SR latch.
   * - R3
     - A chain and a wordline that both start at WL_EN leave a window that is their difference, which collapses at fs.
     - high
     - The chain starts at the far end of the replica wordline (a seventeenth driver with 32 access-gate loads), so the window is the tap delay alone.
     - split_fast and split_lv at fs and sf, run with the corners in CI
     - met: split 149.7 mV (fast) and 123.6 mV (low-voltage) at fs, 267.8 and 211.3 mV at sf. The replica wordline still leads the selected one by 156 ps at tt, because its copy stages carry no predecode-line load (vasram design failures, section 6, "Read energy, first attempt").
   * - R4
     - A wordline open for the whole phase discharges every bitline of the row, and the switching nets were left out of the energy budget.
     - high
     - The row enable drops two gates after SAE_N. pattern_fast prints energy_pj and bl_min_mv, the lowest bitline voltage of any read, and wl_open_ns, the longest time the selected wordline stays above half the supply in a timed read.
     - pattern_fast at tt
     - open: energy_pj 4.84 and bl_min_mv -2.5 at tt (with the present simulator settings 4.8355 pJ, -2.04 mV, and the wordline open 0.593 ns). The cell reads with about 150 uA, five times the plan, so the bitlines of the open row still reach ground before the wordline falls. read_energy is on signoff/pending.
   * - R5
     - A small uncapped step makes the low-voltage pattern very long, and the CPU table left out several checks.
     - high
     - Maximum step 2 ns in both pattern benches, with bypass=1 and chgtol 3e-15 for every simulation, checked against 10 ps on the 11-cycle cut that gen_pattern.tcl -short writes.
     - measured times and time points in the README, section 4; the step check on the 11-cycle cut at tt
     - step check met: split +0.47%, access -0.38%, energy +0.02% against 10 ps (the former 0.5 ns and chgtol 1e-14 read the split 1.7% high on this cut). pattern_fast takes 11 min 46 s of CPU at tt, still over the budget of 6 min, and stays on signoff/pending with pattern_lv.
   * - R6
     - Benches that start from the operating point leave cells at the written value, so a write path too weak to flip a full-rail cell still passes.
     - medium
     - Every cell starts by .ic at the complement of what its bench writes (benches/pattern_fast.ic, benches/pattern_lv.ic).
     - tests/patches/r6_weak_write.patch on pattern_lv at sf, run once with tests/run_patch.sh
     - caught: 144 bit errors (pattern_lv, sf, -40 C)
   * - R7
     - A TRIM change while the chain is still high can raise SAE outside a read.
     - medium
     - RD_EN is an input of every tap gate (a NAND3 of tap, select and RD_EN), so SAE cannot rise unless a read is in progress.
     - benches/trim_step.sp: a low-voltage read ends at CLK fall through the timing block, replica_wl and sae_delay, and TRIM steps from 2 to 7 through 10 kohm at CLK fall plus 2.2 ns, and at 2.8 to 4.6 ns, where the chain walks; row trim_step_sae (at most 10% of the supply) at ss, -40 C, vdd_lv 1.40 V. With RD_EN tied high at the chain (not committed) the same bench gives 104% with the step at 3.4 ns, and 0% at 2.2 ns, before the replica wordline has fallen
     - met: at most 0.0006% at ss, 1.40 V, -40 C, over the five step times (first-cut netlists)
   * - R8
     - A read SNM budgeted at typical leaves the worst mismatch sample near the limit at fs, 85 C, 1.40 V.
     - medium
     - Cell ratio 3 (PD 1.26/0.18 against PG 0.42/0.18).
     - snm at all five corners, at 1.40 and 1.62 V, with 30 samples each, run with the corners in CI
     - met: worst of 30 samples 291.2 mV (sf, 1.40 V) and 376.0 mV at fs, 1.40 V; nominal 414 mV at fs, 1.40 V
   * - R9
     - Bridge levels set for 1.8 V overdrive or underdrive the gates at 1.40 and 1.98 V.
     - medium
     - The bridges take their output level from the running supply and their thresholds at 40% and 60% of it.
     - standby prints seq_io_ua apart from the total; bridges.sp checks the thresholds and the high level at 1.40 and 1.98 V, as project rows at every corner
     - met: seq_io_ua 0.051 of 0.321 uA at ff; thresholds 60.26% and 39.75% and high-level error 0 mV at every corner, at 1.40 and 1.98 V
   * - C1
     - With the checkerboard, every word is 0x00 or 0xFF and depends only on A[1] xor A[0], so a row decoder that ignores A[4:2], two rows selected together, or swapped data bits all pass.
     - high
     - The measurement counts a bit error for every wordline other than WL[A[4:1]] that rises in a cycle, and for the selected one that does not. Both benches also write and read back 0x0F (address 5), 0x33 (address 22) and 0x55 (address 12), for bit_errors only.
     - tests/patches/row_decoder_alias.patch on pattern_fast at tt, run once; measurement tests errors-1.4 and errors-1.5 on synthetic waveforms
     - caught: 128 bit errors (pattern_fast, tt); the measurement tests pass

2. Runs
=======

The run-once patches are kept in tests/patches/, each beginning with lines that say it is a deliberate test bug. tests/run_patch.sh copies the committed tree to a temporary folder, applies the patch there and runs one bench with ``signoff sim``; the product itself is never patched. The results of these runs are given in the table above, with the bench and corner of each. All runs in the table were made on the schematic netlist of this revision, the corner figures by one ``signoff run signoff/vasram.toml``.
