# vasram design failures

Each entry is a failure met while the macro was built, with its cause and its fix. Figures name the bench, corner and view that showed them.

## 1. Column outside the slice schematic

signoff refused the first netlist because spice/slice.sp instantiated a `column` subcircuit defined in a separate file. A listed cell must carry every subcircuit it uses. The column is now defined in spice/slice.sp, and bit.sp uses the same definition for the neighbouring column.

## 2. Pass-gate tap select too slow

The first sae_delay selected its tap through a three-level tree of minimum transmission gates. On a chain bench at tt, 1.80 V, the tree alone took 220 ps and code 0 gave a 600 ps window from the replica wordline to SAE. The fix is a NAND3 per tap (tap, one-hot select, RD_EN), two NAND4 and a NOR2. Tap 0 is the replica wordline itself, and the window at code 0 fell to 224 ps (tt) and 337 ps (ss, 1.62 V, -40 C).

## 3. Bitlines fully discharged in a read

The cell reads with about 150 uA at tt, 1.80 V, about five times the 30 uA that the first budget assumed, so a bitline of the open row falls about 3 V/ns. With the first read-end path (three inverters after SAE, then the NOR, buffers, predecoder and row driver) the wordline stayed open 1.4 ns. Every bitline of the row reached 0 V, the split at SAE was 1.78 V and the read energy 4.9 pJ (short pattern, tt, schematic). Moving the tap and ending the row enable with NAND(WLS, SAE_N) shortened the pulse, and the split fell to 224 mV, but the wordline still falls about 420 ps after SAE, six gates after SAE_N, and by then the bitlines of the open row are within 0.3 V of ground (pattern_fast, tt, schematic: bl_min_mv -2.5, energy_pj 4.84 against the limit of 4).

Where the energy goes, from the supply current of the same run (cycles 34 to 37, reads of the complementing order): about 1.1 pJ from WL_EN to the wordline crossing half the supply (PRE_N rising on about 70 um of PMOS gate, the row enable, predecoders, column select and replica wordline), 0.2 pJ to SAE, 0.8 pJ from SAE to the wordline's fall (sense amplifiers, SAE and ISO nets, and 0.5 pJ more on the reads where DOUT rises), 0.4 pJ when SAE, the replica wordline and the chain fall, and 1.4 pJ when the precharge restores the bitlines and data lines. Not yet done, and kept open on signoff/pending under read_energy: a row-enable path with fewer gates after SAE_N (the predecoder's enable as a NOR on one predecoder only), precharge devices sized to the restore time rather than 1 um, and narrower mux legs. The repair is in sections 10 to 14.

## 4. SKY130 netlist set-up time

Each sky130_fd_pr__nfet_01v8 and pfet_01v8 instance is a subcircuit holding its own model cards with instance parameters, and the set-up cost grows faster than linearly with the device count (flat deck of one device type: 300 devices 2.7 s, 1,200 devices 23 s, 2,400 devices 125 s). The macro's deck with KLU sets up in less: a pattern_fast run cut to 0.2 ns of transient took 39 s (tt, schematic, alone on the machine). It is a fixed cost of every whole-macro run and sits outside the design.

## 5. vlnggen and SystemVerilog file names

vlnggen names the library after the first argument that ends in .v and ignores .sv files, so the first build wrote a library called `.so`. The Makefile copies the sources to .v names and passes -sv and the top module.

## 6. Read energy, first attempt: shorter row-enable path

The attempt was run on a scratch copy and not kept. The A predecoder took the row enable as a NOR input (the B predecoder ran without one), the row enable became NAND(WLS, SAE_N) with no driver after it, so the wordline fell four gates after SAE_N instead of six, the replica copied the new NOR with the load of a predecode line, and the precharge devices went to 0.42 um.

Probing the kept design first (11-cycle pattern, tt, schematic) showed that its replica wordline crosses half the supply 156 ps before the selected wordline (1.635 against 1.791 ns after CLK), because its copy stages carry no predecode-line load. The sense window at code 0 is therefore about 170 ps from the wordline, not the 326 ps of the chain from RWL to SAE.

With the replica matched, RWL followed the wordline by 35 ps and SAE came 370 ps after it. The split grew to 665 mV and the energy fell only to 4.70 pJ (pattern_fast, tt, schematic), while access rose to 2.39 ns at tt and 3.20 ns at ss, -40 C. At fs, 85 C the wordline of a write now opened before ISO turned the isolation devices off, and DOUT moved in the write cycles: 148 bit errors (pattern_fast, fs, schematic). The next attempt must keep the row closed in a write until ISO is off, and keep the replica's lead at code 0 while the cell reads with 150 uA.

## 7. Input edges lost in the low-voltage pattern

The pattern generator wrote the PWL times of the inputs with four significant digits, so past 1 us the 100 ps edge of pattern_lv vanished (1320n and 1320.1n both became 1320n) and those inputs switched as steps behind their 100 ohm. The clock had six digits and was right, and pattern_fast ends at 735 ns, so it was not touched. Every source now goes through one PWL writer with six digits, and pattern_lv.stim was generated again.

## 8. Sense-amplifier latch node pulled down in a write

latch_min_pct, the lowest of Q and Q_N of the eight sense amplifiers through the write cycles as a share of the running supply, reads about 52% at tt (51.77% in pattern_fast, 51.87% in pattern_lv, schematic), against the project row of at least 80%. In each write the data line that the write driver holds at 0 V reaches the latch through its isolation device: from about 1.3 ns after CLK falls (6.3 ns after the rising edge in pattern_fast) Q_N or Q of every bit follows that data line down to about 0.95 V, and it recovers only when the precharge pulls the data lines up again about 0.85 ns later. SAE is low, so the latch does not flip and no bit error is counted; the row is there so that a weaker latch or a longer overlap fails before it costs a bit. The fix holds ISO high from the start of a write until the precharge has started (section 12).

## 9. Split at SAE and the step of the pattern benches

The split is sampled at the 50% crossing of SAE while the falling data line moves about 2 mV/ps, so one picosecond of error in the wordline-to-SAE delay moves split_mv by about 0.8%. With the default charge tolerance (chgtol 1e-14 C) the truncation-error check leaves the small nodes of the replica wordline and the SAE chain nearly unchecked, because their whole charge is of that order. On the 11-cycle cut of pattern_fast at tt the bench's former settings (maximum step 0.5 ns, reltol 1e-3, chgtol 1e-14) read the split 1.7% above a 10 ps maximum-step run (239.9 against 235.9 mV; the SAE fired 2 ps late on the wordline), outside the 1% that the step check allows, although access and energy were within 0.1%. chgtol 3e-15 brings the split within 0.5% at 47% more time points; bypass and a 2 ns maximum step pay for most of them, and the 11-cycle cut costs 1.07 times its former CPU time (README, section 4). XSPICE sets trtol to 1 for the co-simulated sequencer; `set xtrtol` could restore it, but trtol 3 already moves the split by 7%.

## 10. Access device lengthened, write lost at fs

The cell's read current was brought down by lengthening the access devices at the minimum width of 0.42 um. On the cell alone (DC operating point, bitline at the supply, wordline on) the current is 138 uA at L = 0.18, 61 uA at 0.8 and 53 uA at 1.0 (tt, 1.80 V, 27 C); L = 0.85 gives 58.9 uA, with 49.9 uA at ss, 1.62 V, -40 C, 32.9 uA at ss, 1.62 V, 85 C and 22.2 uA at ss, 1.40 V, 85 C. With the pull-ups left at 0.42/0.18 a write through the long access device did not finish at fs, 85 C, 1.40 V: with the bitline at 0 V and the wordline on for 3 ns, the storage nodes stayed at 0.51 and 0.49 V (cell transient from a stored 1). The pull-ups went to L = 0.30, where the same write flips the cell in 0.16 to 0.45 ns at tt, ss, ff, sf and fs at the corner supplies and at 1.40 V. The read SNM rose with the weaker access device, to 440.7 mV worst of 30 samples at fs, 1.40 V and 354.7 mV at sf, 1.40 V (snm, schematic).

## 11. Static tap merge too slow for the sense window

The chain's first cut merged its eight taps in static logic (NAND3 of tap, select and RD_EN, two NAND4, a NOR2 and the SAE driver). On a bench of sae_delay alone, driven by a replica-like edge and loaded like the macro, code 0 took 320 ps from the replica wordline to SAE at tt, 1.80 V and 490 ps at ss, 1.62 V, -40 C, and each code added about 90 ps at tt, because a code was two inverters. With the cell at 59 uA, code 0 alone would have given more than 130 mV at every corner. The merge is now a footed domino node (FIRE_N, precharged while RD_EN is low, pulled down by the selected leg), with the select device above the tap device so that unselected legs cannot share charge with it. The taps come from two chains of non-inverting pairs, the second behind a buffer worth about half a pair, so a code is about one stage: code 0 is 243 ps and the step 25 to 52 ps at tt on the same bench.

## 12. Isolation released before the precharge, and set late in a read

In the first cut ISO followed WRE, so the isolation devices turned on at the end of a write while the written data line was still at 0 V, and a latch node fell to about 52% of the supply (section 8). ISO is now NAND(FIRE_N, WRE_N, HOLD_N) with HOLD_N = NAND(ISO, PRE_N), which keeps the isolation off until the precharge starts: latch_min_pct went from 52% to 91 to 94% (11-cycle cut of pattern_fast, tt, schematic). The first version took the read term from SAE_N after the SAE driver, and ISO then rose 265 ps after SAE, so the resolving latch pulled its data line and bitline down through the isolation device and the read cost more (6.38 pJ on the first drawn slice, 11-cycle cut, tt, code 0). Taking it from FIRE_N brought ISO to 45 ps after SAE.

## 13. Row closed late, and the row reopening hazard

With the read end taken through the row enable and the predecoders, the wordline still fell about 400 ps after SAE with the longer access device (11-cycle cut of pattern_fast, tt, schematic). Each wordline driver is now a NAND3 whose third input is SAE_N, so the row closes two gates after the sense enable fires (195 ps after SAE at tt on the extracted slice, code 2). SAE itself ends with RD_EN, while the row enable is still up for the settle delay. A plain SAE_N would then release the drivers and reopen the row, so SAE_N is held low by its own feedback until the replica wordline has fallen. This case was seen in the netlist, not in a run.

## 14. First drawn slice: bitlines too heavy

The first layout of the slice placed each of the bitcell's devices as its own generated instance, which gave a cell of 13.76 x 5.985 um and bitlines of 96 um. The extraction gave BL 32.6 fF and BLB 39.7 fF of wiring and the data lines 21 fF each, and with trim code 0 the split fell to 37 mV and the read energy rose to 6.38 pJ (11-cycle cut of pattern_fast, tt, extracted). The bitcell is now drawn directly in diffusion, poly and local interconnect, 4.22 x 3.09 um, mirrored so that neighbours share their taps, and the bitlines extract at 12.2 fF each and the data lines at 14.3 and 15.3 fF. The neighbouring column's and the wordline's wire estimates were set from this extraction.

## 15. Read energy on the extracted slice

With the repaired read path the read costs 4.53 to 4.60 pJ on the schematic without wire loads (11-cycle cut of pattern_fast, tt), and 5.45 pJ with the compact slice from its extraction (pattern_fast, tt, extracted slice, trim code 2), against the limit of 4 pJ. The supply current of that run, integrated over the reads of cycles 33 to 36, places it as follows, in time from the clock's rise: 1.1 pJ from 1.0 to 1.79 ns (the sequencer's outputs through seq_io, PRE_N rising on the precharge gates, the row enable, the predecoders, the column select and the replica wordline), 0.6 pJ from the wordline's rise to SAE (row driver, replica, chain), 0.6 pJ from SAE to the wordline's fall (sense amplifiers, SAE, SAE_N and ISO), 0.35 pJ to the clock's fall, 1.0 pJ on the reads where the eight outputs rise into their 20 fF loads, 0.5 pJ from 6 to 7 ns (the clock's fall and the sequencer's outputs), and 1.37 pJ from 7 to 8 ns, when the precharge restores the bitlines, data lines and latch nodes. The unselected column of every pair discharges as fast as the selected one or faster, since no data line loads it: the lowest bitline of a read is 396 mV at tt and reaches ground at sf, -40 C, 1.62 V (bl_min_mv -7.0), so sixteen bitlines of about 22 fF (12.2 fF of it wire) are restored in every read. That restore measures 0.532 pJ a read (make energy, 11-cycle cut of pattern_fast, tt, extracted slice, commit 152056d). The latch nodes carry 12.2 and 12.4 fF of wire each, which is the sense amplifier's own channel routing inside the drawn slice, and one of them is restored by the full supply in every read (about 0.4 pJ for the eight bits). Three changes were tried on the 11-cycle cut of pattern_fast at tt, 27 C, on the extracted slice, where the kept run reads 5.479 pJ. Trim code 0 instead of 2 shortens the wordline's open time from 0.58 to 0.51 ns and lifts the lowest bitline from 375 to 537 mV, but saves only 0.06 pJ (5.423 pJ, signoff sim with the TRIM resistor moved to ground in a copy of the short deck). Halving every wiring capacitor of the slice gives 4.943 pJ, and removing the 24 capacitors on Q and Q_N (22.6 fF a slice) gives 5.026 pJ (ngspice and measure_pattern.tcl on copies of that run's netlist, outside signoff). The latch nodes' wiring alone thus costs about 0.45 pJ, and all the slice's wiring, by the halving, about 1.1 pJ. Without any wiring the read still costs about 4.4 to 4.6 pJ, as the schematic without wire loads showed, so no layout of the slice alone reaches 4 pJ. The energy by block group from the same make energy run places most of the rest in the periphery, not in the bitlines: 3.21 pJ in the timing block, the sense-enable chain, the column select, the replica wordline, the wordline drivers and the predecoders, and 0.25 pJ in seq_io, against 0.532 pJ for the bitline restore and about 0.26 pJ for the eight outputs into 20 fF. read_energy stays on signoff/pending with this breakdown and the three attempts (sections 6, 10 to 13, and 14). The read path was then revised (sections 20 to 23).

## 16. Sequencer slower than the testbenches assumed

The plan gave the co-simulated sequencer an output delay of 0.8 ns, the clock to output of one flop at the slow Liberty corner, and every transistor bench used it. The routed sequencer took 2.92 ns from the CLK port to WL_EN and PRE_N at ss_n40C_1v60 with the 5% derate (flow): 0.57 ns of clock tree, 0.82 to 0.89 ns of flop (dfrtn comes in one size), 0.37 ns of XOR, 0.80 ns of the OR that formed WL_EN from RD_EN and WR_EN, and 0.30 ns of port buffer. WL_EN and PRE_N now come from a toggle pair of their own, one XOR after the flops like RD_EN and WR_EN, and the outputs drive their ports without a buffer, which gives 2.12 ns at ss_n40C_1v60 and 3.70 ns at ss_n40C_1v40 (flow, with the inputs held to the pin window). The pattern benches give the sequencer 2.2 ns in fast mode and 3.8 ns in the low-voltage mode at every corner, and two project rows hold the flow's figures below those. The fast-mode access at ss, -40 C rose from 3.495 to 4.893 ns (pattern_fast, ss, extracted slice, limit 5 ns).

## 17. Latch nodes of a read counted in the next write

With the strobes 2.2 ns after the clock, the first pattern_fast run at ss, -40 C gave latch_min_pct 51.1%. The latch node that a read leaves low is restored only when the precharge starts after the replica wordline falls, about 3.5 ns after the read strobe, and so after the next clock edge, where measure_pattern.tcl began the next cycle's window. Nothing went wrong in the writes. The latch nodes of a write are now judged from the write's strobe to the next cycle's strobe (strobe_ns in the vector files, taken by gen_pattern.tcl from the bench's sequencer model), and the same run reads 92.85%.

## 18. Model's parameter reader

The first reader of model/vasram_model.sv took a repeated entry at its later value, accepted an infinite value (1e400, which gave an infinite sense time), and read t_window3 as t_window3_ns. It now reads line by line and stops on each of these, and tests/model_params.test holds one case for each.

## 19. Model's sense window short

The first model bench read the sense window (replica wordline to SAE) 23 ps short at tt, and the model's access came out 0.64% below the transistors'. Its read-path deck holds one bit, and the other seven slices' extracted wiring on the shared nets was missing, 16 fF of it on SAE alone. The deck now adds seven times each shared port's wiring from the slice's extraction (SAE, ISO, PRE_N, the write enable, the column selects and the wordlines), and the error at tt is 0.22% (model, tt, extracted slice).

## 20. Read row end fought by the predecoder's NAND

The read-path revision ends a read row from the sense-enable chain instead of through SAE_N in every wordline driver (section 13). Its target is the selected row below 0.4 V within 60 ps of SAE crossing half the supply at tt. The NAND3 row end took 225 ps by that measure (11-cycle cut of pattern_fast, tt, trim code 2, extracted slice, commit 152056d); the 195 ps of section 13 was read at another threshold. Sections 20 to 22 use the same cut, in fast mode, with the column slice from its extraction and every other block from its schematic.

In the first version END_N was a second footed domino merge on the chain's tap two codes ahead of SAE's, and it went straight into the B predecoder, where each line's NAND3 became a NAND4 with END_N on an NMOS at the foot and on a PMOS in parallel with the others. The row fell 163 ps after SAE (tt, code 2). While END_N fell, the NAND's NMOS stack stayed on and fought the new pull-up until END_N was nearly at ground, and END_N carried 12 um of gate from the four NANDs. END_N now drives only an inverter, whose output ROW_END ends the row through a NOR in each line (section 21).

## 21. ROW_END loaded by four series PMOS

Each B line then became a NOR of its NAND3 and ROW_END, with a series PMOS of 3.0 um on ROW_END in every line. ROW_END carried 18 um of gate, its inverter took 180 ps, and the row fell 129 ps after SAE (tt, code 2). At most one B line is high at a time, so the four NORs now share the one PMOS that ROW_END gates (predecoder_end), and with a stronger inverter the row fell 48 ps after SAE (tt, code 2).

## 22. No tap ahead of SAE at trim code 1

The trim search on the design of section 21 returned code 1 in both modes (fast mode, ss, 85 C: 130.5 mV at code 1). Below code 2 there is no tap two codes ahead of SAE's, so codes 0 to 2 all took END_N from the replica wordline's own slow edge, and at code 1 the row fell about 120 ps after SAE (tt). END_N was then moved to SAE's own tap, selected by the same one-hot selects as FIRE_N. With legs of 1.0 um, as FIRE_N's, the row still fell 121 ps after SAE (tt, code 1), because END_N discharged slowly through its stack of three devices (select, tap and foot). With legs of 2.0 um and a 2.0/4.0 inverter it falls well ahead of FIRE_N, whose load (the ISO gate and the SAE driver) holds SAE back, and the row is below 0.4 V 41 ps after SAE at tt and 45 ps after it at ss, -40 C, 1.62 V (code 1, commit b15d57f). The 2.0 um legs also load every tap, the replica wordline among them, so every sense window grew: the trim search on this design returned code 0 in both modes (fast mode, ss, 85 C: 141.0 mV at code 0), and the pattern benches tie TRIM to code 0. There the row falls below 0.4 V 31.7 ps after SAE at tt (pattern_fast, CI run of cbf22bf).

## 23. Replica wordline at a quarter scale fell behind the row

The replica wordline switches in every read and write, so the revision scaled it down. With its predecoder copy, row driver and dummy wordline all at a quarter of the real ones, the replica's far end crossed half the supply 26 ps after the selected row at ss, -40 C, 1.62 V (11-cycle cut of pattern_fast, extracted slice). At a quarter the predecoder copy's NMOS sits at the minimum width, and the chain's input gates on RWL, which do not scale, weigh more against a quarter of the load. The predecoder copy is now at half scale, and only the row driver and the dummy wordline are at a quarter (8 of the 32 access gates and 5 fF of wire). The replica then leads the selected row by 42 ps at tt and 15 ps at ss, -40 C (same cut), and its energy is 0.179 pJ a read against 0.259 pJ before (make energy, same cut, tt, commits b15d57f and 152056d).

## 24. Light driver on WL_EN

PRE_N, WL_EN and WR_EN each reach one inverter of the timing block, so seq_io first drove all three through a light buffer (0.42/0.84). seq_io then took 0.181 pJ a read against 0.206 pJ (make energy, cut, tt), but the access at ss, -40 C, 1.62 V rose from 4.804 to 4.826 ns (11-cycle cut of pattern_fast), because WL_EN starts the access path and its settle inverter is long-channel. WL_EN keeps the full driver, and only PRE_N and WR_EN, which are off the access path, take the light one: 0.194 pJ and 4.790 ns on the same cut.

## 25. Isolation devices turned off ahead of SAE cost the access

The latch decides while the isolation devices are still on, so the first choice was to turn them off before the tail starts: SAE became NOR(FIRE_N, ISO_N), with ISO_N an inverter on ISO at the far end of its track, so that SAE could rise only once ISO had turned the isolation devices off, and fell on FIRE_N alone. The candidates below ran slice_read on the extracted slice (fast mode unless named), and the latch-node figures also on copies of their run folders, edited by a script outside the repository, in which each latch node carries 4 fF of wire to ground in place of its extracted 12.2 and 12.4 fF, and the forced offset in the same copies with a series source at the gate of the latch pair that pulls Q_N down. None was kept.

| Candidate | Access at ss, -40 C, 1.62 V (ns) | Access at ss, 1.40 V (ns) | ISO off ahead of SAE at tt (ps) | Q - Q_N over DL - DLB at the tail's start, tt, 4 fF | Forced offset held at ff, 4 fF |
|---|---|---|---|---|---|
| present circuit, ISO and SAE in parallel from FIRE_N | 4.700 | 7.930 | -81 (ISO 81 ps after SAE) | 0.59 to 0.72 | 80 mV (fails at 100) |
| SAE gated by ISO, ISO pull-up 4 um | 5.034, 4 reads late | 8.517 | 104 | 0.43 to 0.62 | 100 mV (fails at 130) |
| ISO from the row end's merge END_N | 5.000 | | 120 | 0.14 to 0.30, wrong reads at tt and ff | |
| SAE gated by ISO, ISO pull-up 6 um | 4.954 | 8.390 | 80 | 0.46 to 0.67 | |
| the same with a skewed FIRE inverter and a sharp copy of FIRE_N for ISO | 4.956 | | 82 | 0.49 to 0.63 | |
| the same with FIRE_N's legs at 2.0 um | 4.895 | | 80 | 0.28 to 0.45, a wrong read at ff | |
| the same with latch tails of 1.0 um | 4.983 | 8.441 | 77 | 0.46 to 0.59 | |

Every ISO-first candidate added 200 to 330 ps to the access at ss, 1.62 V, against the 100 ps that the pattern bench's 4.798 ns leaves under the limit of 5 ns (slice_read reads about 0.1 ns faster than pattern_fast there). The time goes into the chain of PMOS-input gates behind the domino node. FIRE_N falls slowly, because its code-0 leg follows the replica wordline's ramp, and a PMOS gated by it conducts only late in that fall at ss, -40 C, so ISO crossed the supply less 0.45 V 345 to 395 ps after FIRE_N crossed half the supply, and the gating inverter and the series PMOS of SAE added another 140 ps. Faster legs or an earlier ISO turned the isolation devices off before the row had closed, and the latch then froze a fraction of the split (ratio 0.14 to 0.45). Gating SAE also froze Q and Q_N while the data lines kept following the bitlines through the mux legs, so the ratio at the tail's start stayed below the 0.8 that the decision needs. The macro keeps ISO and SAE in parallel from FIRE_N, and the data lines feed the latch through a defined overlap (doc/datasheet.md, section 6.2).

## 26. Output latch leaned with the value it held

The NAND SR latch loaded Q with 1.05 um of gate and Q_N with 0.84 um, and only the NAND that could still switch added Miller load, so the sense amplifier's nominal offset moved with DOUT: +6.73 mV with DOUT held low and -22.06 mV with DOUT held high (offset bench, tt, 1.80 V, schematic). Every read of the pattern benches and of slice_read complements DOUT, so the lean worked against every read. Each latch node now drives one identical inverter (NMOS 0.42, PMOS 1.26 um), whose outputs sit low between reads whatever DOUT holds, into a NOR SR latch. The two offsets are within one bisection step of each other (-0.07 and +0.07 mV at tt, and within 0.14 mV at tt at 1.40 and 1.98 V, at ss and at ff). The wide PMOS raises the buffers' trip point, so they answer early in the latch node's slow fall, and the latch node to DOUT delay fell from 454 to 483 ps to 350 to 418 ps at ss, -40 C, 1.62 V (slice_read, extracted slice). The buffers' own swing costs about 0.17 pJ a read at tt.

## 27. Read-margin source switched outside the precharge

The read-margin bench changes the sign of its forcing source between reads, and checks in every run that PRE_N is low at that moment, so that the change cannot disturb a latch that is still deciding. Placed in the middle of the clock's low phase, the change fell outside the precharge at ss, -40 C, 1.62 V in fast mode, where PRE_N falls only about 1 ns before the clock rises, and the bench stopped on its own check. The source now changes sign 200 ps before the clock rises, inside the precharge at every corner. The same bench stopped at sf on ngspice's report of a failed dynamic gmin stepping in the operating point, which a later source stepping completed; such a report now counts as an error only when no later stepping completes (tests/read_margin.test holds both cases).
