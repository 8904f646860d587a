# vasram 32 x 8 SRAM macro

## 1. Design

vasram is a 32-word by 8-bit single-port SRAM macro in SKY130 for the scratchpad of a microcontroller. It runs in a fast mode at 100 MHz from 1.62 to 1.98 V and in a low-voltage mode at 25 MHz from 1.40 to 1.98 V, over -40 to 85 C. Both modes use the same netlist and differ only in supply, clock period and the static TRIM code.

The array holds 16 rows of 16 six-transistor cells. A[4:1] selects the row and A[0] one column of each pair through a transmission-gate 2:1 mux, so bit b of every word lives in columns 2b and 2b+1, which share one sense amplifier and one write driver. The mux selects follow the registered A[0] alone and change only when it does. A read develops a small split on the bitlines and data lines, and a clocked latch sense amplifier with PMOS isolation devices resolves it. The sense enable (SAE) comes through an inverter delay chain that starts at the far end of a replica wordline, so the wordline delay is common to the cell and the chain, and the sense window is the chain's tap delay alone. A 3-bit code on TRIM[2:0] selects one of eight taps. A second merge on the same tap ends the read row through the row predecoder shortly after SAE fires, which keeps the bitline swing and the read energy low. Each latch node drives one of a matched pair of inverters, so both carry the same load whatever DOUT holds, and a NOR SR latch behind them holds DOUT until the next read.

The sequencer is synthesisable SystemVerilog. It registers the address, the data and the access type at the rising edge of CLK and times the precharge, wordline, read and write strobes from the two clock edges. Every other block is a hand-written transistor netlist on sky130_fd_pr__nfet_01v8 and pfet_01v8. The column slice (one column, both mux legs, the data-line precharge, the sense amplifier and the write driver) is drawn in Magic from the PDK's device generators and simulated from its capacitance extraction in all eight bits.

## 2. Pins

The macro has the following pins. CE, WE, A and D must be stable from 3.0 ns before to 0.5 ns after the rising edge of CLK (section 9).

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock, 50% duty cycle, 10 ns period in fast mode and 40 ns in low-voltage mode |
| RST_N | input | asynchronous reset of the sequencer and the output latches, active low, released in the low phase of CLK |
| CE | input | chip enable, registered at the rising edge |
| WE | input | write enable, registered |
| A[4:0] | input | word address, registered |
| D[7:0] | input | write data, registered in a write |
| TRIM[2:0] | input | sense-enable delay code, static in each mode (section 7), changed only between accesses |
| DOUT[7:0] | output | read data, held until the next read, rated for 20 fF each |
| VDD | supply | array and periphery supply, the mode's supply |
| VDDS | supply | sequencer and its input and output buffers, same level as VDD |
| VSS | ground | |

A cycle with CE low starts no access and keeps the precharge on. RST_N low ends any strobe at once, keeps the wordlines off and the precharge on, and clears DOUT to 0x00. It should be asserted between accesses and held low for at least one clock period: a write that RST_N cuts short leaves its word unknown, and a reset in the middle of an access is not characterised at the transistor level (section 10). SAE is gated by the read strobe, so a change of TRIM outside a read cannot fire it.

## 3. Block diagram

The sequencer drives the periphery through seq_io, and the timing block gates the row decoder. The column select follows A_Q[0] alone. The sense-enable chain starts at the far end of the replica wordline, fires SAE and ends the read row through ROW_END in the B predecoder, and SAE_N holds the row enable low until the replica wordline has fallen. Each of the eight bits holds a drawn slice, the neighbouring column and an output latch.

```
  CLK RST_N CE WE A[4:0] D[7:0]                         TRIM[2:0]
            |                                               |
      +-----v------+   +------------------------+           |
      |  seq_io    |<->| sequencer (SV)         |           |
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

![Layout of the column slice](slice_layout.png)

The slice measures 17.46 x 83.02 um with a bitcell of 4.22 x 3.09 um (layout/slice.tcl, `make layout`). Its sense pair is drawn common-centroid.

## 4. Timing

Every access takes one clock cycle. The sequencer registers CE, WE, A and D at the rising edge of CLK, raises RD_EN or WR_EN together with WL_EN and PRE_N, and ends the strobe at the falling edge. The strobes reach the array 2.2 ns after each clock edge in fast mode (section 9). The diagram shows a read and a write in fast mode at tt, with the strobes as the array receives them and one character for 0.2 ns. Its edges are placed from the stages below and from the wordline's open time in pattern_fast at tt (0.58 ns).

```
ns           0    1    2    3    4    5    6    7    8    9    10
             |    |    |    |    |    |    |    |    |    |    |
Read
CLK          /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/
A, CE, WE    =========================X=========================
RD_EN        ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________
WL           ________________/‾‾\_______________________________
SAE          __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
DOUT         ====================X==============================
Write
CLK          /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/
A, CE, WE, D =========================X=========================
WR_EN        ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________
WL           ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
```

In a read the row opens after the address settle delay, the sense enable fires one trimmed window after the replica wordline's far end, and the row falls below 0.4 V about as SAE rises (31.7 ps after it at tt), because ROW_END comes from a second domino merge on the same tap. SAE stays high until RD_EN falls, and the precharge then restores the bitlines, data lines and latch nodes before the next access reaches the array. In a write the row stays open for the whole strobe, and the isolation devices keep the sense amplifier and DOUT off the data lines until the precharge has started. The inputs change at the falling edge in every testbench.

The table gives the read's stages at tt, 1.80 V, 27 C, trim code 0, from the model bench's block simulations (model, tt, extracted slice, in the run of section 6), which are the timed model's parameters.

| Stage | From | To | Delay (ns) | Time from CLK (ns) |
|---|---|---|---|---|
| clock to strobe | CLK at the pin | WL_EN at the timing block | 2.405 | 2.405 |
| settle | WL_EN | row enable | 0.234 | 2.638 |
| wordline | row enable | replica wordline, far end | 0.443 | 3.082 |
| sense window, code 0 | replica wordline | SAE | 0.403 | 3.484 |
| resolve | SAE | latch node | 0.125 | 3.609 |
| output | latch node | DOUT, 20 fF | 0.320 | 3.929 |

## 5. Operating conditions

The macro is specified in the two modes below, with 20 fF on each output. The five corners of the sign-off combine the process corners of the PDK with the ends of these ranges.

| Mode | Supply | Clock | TRIM code | Temperature |
|---|---|---|---|---|
| fast | 1.62 to 1.98 V | 100 MHz, 50% duty cycle | 0 | -40 to 85 C |
| low-voltage | 1.40 to 1.98 V | 25 MHz, 50% duty cycle | 0 | -40 to 85 C |

| Corner | Devices | Fast-mode supply | Low-voltage supply | Temperature | PDK res and cap |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 1.80 V | 27 C | typical |
| ss | slow | 1.62 V | 1.40 V | -40 C (access rows also at 85 C) | high |
| ff | fast | 1.98 V | 1.98 V | 85 C | low |
| sf | slow NMOS, fast PMOS | 1.62 V | 1.40 V | -40 C | typical |
| fs | fast NMOS, slow PMOS | 1.62 V | 1.40 V | 85 C | typical |

The res and cap settings of a corner reach the PDK's passive models, which no block uses. The slice's extracted wiring keeps its nominal values at every corner, and the crossing runs outside CI set the PDK's maximum and minimum extractions of it against the devices (doc/crossings.md).

## 6. Characteristics

The table gives every row of the specification and the project's own rows, each with the worst figure over the corners that the row names, from one run of `.ci/run` on a clean clone of commit a0670f5 (`signoff run` on signoff/vasram.toml and signoff/slice.toml). The view names how the macro was simulated. Extracted means that the column slice of all eight bits is its capacitance extraction and every other block its schematic, and schematic means that the bench holds no slice.

| Row | Condition | Limit | Figure | Bench, corner, view |
|---|---|---|---|---|
| function_fast_tt, bit_errors_fast | fast-mode checkerboard, 32 words written and read | 0 bit errors | 0 at every corner | pattern_fast, all five corners, extracted |
| function_lv_tt, bit_errors_lv | low-voltage inverse checkerboard | 0 bit errors | 0 at every corner | pattern_lv, all five corners, extracted |
| access_fast | CLK to DOUT, 20 fF, 1.62 V, -40 C | at most 5.0 ns | 4.703 ns | pattern_fast, ss, extracted |
| access_fast_hot | the same at 85 C | at most 5.0 ns | 4.634 ns | pattern_fast, ss at 85 C, extracted |
| access_lv_stretch | CLK to DOUT, 1.40 V, -40 C | at most 15 ns (stretch) | 7.980 ns | pattern_lv, ss, extracted |
| split_fast | split at SAE, every corner | at least 100 mV | 122.3 mV | pattern_fast, ff, extracted |
| split_lv | split at SAE, every corner | at least 100 mV | 127.0 mV | pattern_lv, ff, extracted |
| offset_sigma | untrimmed, 30 samples, 1.40 and 1.98 V, every corner | at most 15 mV | 10.19 mV sigma (9.32 to 10.19 mV) | offset, ss at 1.40 V, schematic |
| snm_fast | worst of 30 samples, 1.62 V, every corner | at least 100 mV | 428.6 mV | snm, sf, schematic |
| snm_lv | worst of 30 samples, 1.40 V, every corner | at least 100 mV | 354.7 mV | snm, sf, schematic |
| read_energy | per read, 1.80 V, 27 C | at most 4 pJ | 4.96 pJ, missed | pattern_fast, tt, extracted |
| standby_leakage, standby_leakage_stretch | clock stopped, 1.98 V, 85 C, transistor blocks only: the VDD and VDDS current, to which the co-simulated sequencer adds nothing (its standard cells' leakage is not counted) | at most 5 uA (1 uA stretch) | 0.165 uA | standby, ff, extracted |
| model_agreement | fast-mode access, model against transistors | at most 15% | 0.52% (3.869 against 3.849 ns) | model, tt, model and extracted |
| sequencer_bench | self-checking testbench around the model | 0 failures | 0 | sequencer, Icarus, model |
| sequencer_reset | outputs unknown after reset | 0 | 0 | sequencer, Icarus, model |
| flow_slack_slow | 100 MHz, ss_n40C_1v60, 5% derate | at least 0 ns | 0.078 ns | flow, routed |
| flow_slack_fast | 100 MHz, ff_n40C_1v95, 5% derate | at least 0 ns | 0.327 ns | flow, routed |
| flow_route | after detailed routing | 0 violations | 0 | flow, routed |
| sequencer_clk_to_out | CLK to any output, ss_n40C_1v60, 5% derate | at most 2.2 ns | 2.122 ns | flow, routed |
| sequencer_clk_to_out_lv | the same at ss_n40C_1v40 | at most 3.8 ns | 3.695 ns | flow, routed |
| sequencer_hold_lv | hold and removal at ss_n40C_1v40 | at least 0 ns | 0.254 ns | flow, routed |
| flow_setup_lv | setup to any register at ss_n40C_1v40 | at least 0 ns | 0.143 ns | flow, routed |
| flow_recovery_lv | recovery at ss_n40C_1v40 | at least 0 ns | 1.204 ns | flow, routed |
| reset_bit_errors | three words written, reset for one period with the falling-edge clears 1.26 ns late, words read back | 0 bit errors | 0 at every corner | reset, all five corners, extracted |
| trim_code_fast, trim_code_lv | lowest code with 130 mV, both temperatures | code 0, the pattern benches' | 0 and 0 | trim_search, ss, extracted |
| model_window_step | smallest step of the sense window | at least 10 ps | 26.8 ps | model, tt, extracted |
| latch_min_fast, latch_min_lv | lowest latch node through the writes | at least 80% | 91.76% and 91.73% | pattern_fast and pattern_lv, ff, extracted |
| row_end_fast | SAE at half the supply to the selected row below 0.4 V | at most 60 ps | 31.7 ps | pattern_fast, tt, extracted |
| trim_step_sae | highest SAE after a read, TRIM stepped | at most 10% | 0.048% | trim_step, ss at 1.40 V, schematic |
| sae_release | SAE falls before the replica wordline | at least 0 ns | 0.109 ns | trim_step, ss at 1.40 V, schematic |
| read_margin_wrong_fast, read_margin_wrong_lv | reads wrong with 70 mV forced against every read | 0 | 2 in fast mode (ff), 1 in the low-voltage mode, missed | read_margin, every corner, extracted |
| read_margin_late_fast, read_margin_late_lv | reads not settled at the end of the high phase, same runs | 0 | 1 in fast mode (ss), missed; 0 in the low-voltage mode | read_margin, every corner, extracted |
| read_margin_forced | offset forced by the read-margin bench | at least 70 mV | 70 mV | read_margin, every corner |
| read_margin_control_fast, read_margin_control_lv | wrong reads with twice the run's own split forced | at least 1 | 4 and 4 | read_margin, tt, extracted |
| bridge_rise_threshold, bridge_fall_threshold, bridge_high_level | co-simulation bridges | 58 to 62%, 38 to 42%, at most 10 mV | 60.26%, 39.75%, 0 mV | bridges, all corners, schematic |
| slice_split (signoff/slice.toml) | slice_read, tt, ss and ff, both modes | at least 100 mV | 109.2 mV | slice_read, ff at 1.98 V, low-voltage mode, extracted |
| DRC and LVS of the slice (signoff/slice.toml) | KLayout and Magic DRC, netgen LVS | no error, match | no error, match | slice layout |

The pattern benches give the following figures at each corner, fast mode from the fast-mode supply and low-voltage mode from its own, on the extracted slice (same run). No row runs the low-voltage mode at ss, 85 C. row_end is the largest delay over the timed reads from SAE at half the supply to the selected row below 0.4 V.

| Corner | fast split (mV) | access (ns) | energy (pJ) | row_end (ps) | low-voltage split (mV) | access (ns) | energy (pJ) | row_end (ps) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 163.3 | 3.852 | 4.96 | 31.7 | 168.9 | 5.445 | 4.98 | 31.4 |
| ss, 1.62 / 1.40 V, -40 C | 241.4 | 4.703 | 4.05 | 34.6 | 210.6 | 7.980 | 3.04 | 41.4 |
| ss, 1.62 V, 85 C | 151.3 | 4.634 | 4.03 | 23.7 | - | - | - | - |
| ff, 1.98 V, 85 C | 122.3 | 3.453 | 6.19 | 32.5 | 127.0 | 5.049 | 6.21 | 32.2 |
| sf, 1.62 / 1.40 V, -40 C | 213.9 | 4.405 | 3.99 | 37.1 | 180.6 | 7.569 | 3.01 | 53.0 |
| fs, 1.62 / 1.40 V, 85 C | 135.1 | 4.277 | 4.06 | 23.6 | 139.1 | 6.699 | 3.00 | 0.3 |

The read energy divides among the blocks as the next table gives. In a generated copy of the netlist each block group has its own supply source at 1.80 V, and the 11-cycle cut of pattern_fast (five timed reads, trim code 0, with its tolerance windows) ran at tt, 27 C, on the extracted slice (`make energy`, commit 1b8e0fc, whose netlists are those of the CI run of section 6). Each figure is the group's supply energy over the timed reads' cycles, from one rising clock edge to the next, divided by the number of timed reads, which is how energy_pj is taken. The groups inside the slice are told apart by the terminals of its extracted devices, and the ISO driver and the FIRE_N merge with the SAE driver by their device names inside the timing block and the sense-enable chain. The budgets add up to 3.76 pJ, 7% under the limit. The ISO driver's budget and the FIRE_N merge's with the SAE driver are taken out of the timing block's 0.75 pJ and the sense enable chain's 0.55 pJ, and the groups inside the slice and the timing block, whose loads are mostly the slice's PRE_N and ISO wiring, are to meet theirs with the slice drawn at the column pitch.

| Block group | Instances or devices | Energy (pJ a read) | Budget (pJ) |
|---|---|---|---|
| timing: PRE_N, row enable, write enable, precharge interlock | XTIM but the ISO driver | 0.870 | 0.55 |
| ISO driver | XTIM: XI1A to XI1F, XH1A to XH1D | 0.233 | 0.20 |
| sense enable chain, with the row end (END_N, ROW_END) and SAE_N | XSAE but the FIRE_N merge and SAE driver | 0.515 | 0.30 |
| FIRE_N merge, its keeper and FIRE inverter, and the SAE driver | XSAE: XPRE, XKEEP, XFOOT, XL0S to XL7T, XDN, XDP, XFN, XFP | 0.379 | 0.25 |
| sense amplifier with its latch-node precharge | slice | 0.700 | 0.47 |
| output latch and driver, with the 20 fF DOUT load | XOUT | 0.658 | 0.45 |
| column precharge, both columns of each bit | slice, XNEXT.XPRE | 0.372 | 0.40 |
| wordline drivers | XWL0 to XWL15 | 0.302 | 0.28 |
| predecoders | XPDA, XPDB | 0.254 | 0.20 |
| seq_io (VDDS) | XIO | 0.193 | 0.20 |
| replica wordline | XRWL | 0.180 | 0.10 |
| data-line precharge | slice | 0.171 | 0.15 |
| column select | XCOL | 0.148 | 0.21 |
| write driver | slice | 0.000 | |
| bitcells and mux legs | slice, XNEXT.XC0 to XC15 | 0.000 | |
| sum of the groups | | 4.974 | 3.76 |
| left on VDD | | 0.000 | |
| energy_pj of the same run | | 4.974 | |

What stays on the macro's VDD is the body terminal of the nine slice devices whose drain, gate and source are all off VDD (mux legs, isolation devices and equalizers), the 70 extracted capacitors of the slice to VDD and the bench's TRIM ties, 0.1 fJ a read in all. The same command on the read path before the output latch's matched buffers (commit 426356a) gave 4.806 pJ, with the output latch at 0.517 pJ and the timing block and the sense enable chain, then one line each, at 1.103 and 0.893 pJ. The matched buffers cost 0.14 pJ a read, because each inverter's output swings in every read, and the rest of the rise is the latch nodes' larger gate load (1.68 um each against 1.05 and 0.84 um).

Among the groups that the read path outside the slice sets, the column select and seq_io are within their budgets. The sense enable chain is over, because it now holds the row end's second domino merge and its inverter, whose load is the B predecoder's four NOR outputs, and because every stage of both chains switches in every read. The predecoders are over because the B line carries the wider PB pull-ups of the row drivers (3.0 um, which the row end needs) and the ROW_END pull-downs. The replica wordline is over because its predecoder copy stays at half scale: at a quarter it fell 26 ps behind the selected row at ss, -40 C (vasram design failures, section 23). The wordline drivers are over by 0.02 pJ, the wordline itself. The ISO driver and the FIRE_N merge with the SAE driver are over too: ISO carries the sixteen isolation gates and the slice's ISO track across 17.46 um of each bit, and SAE the eight 2 um latch tails and its own track, and both tracks shrink with the slice drawn at the column pitch. The output latch is over by the matched buffers' swing.

The sense amplifier decides with its isolation devices still on. ISO and SAE both start from the domino node FIRE_N, SAE through one inverter and ISO through a NAND3 with a larger load, so the latch's tail starts while the data lines still feed the latch nodes through the isolation devices, and ISO turns them off a little later. Through that overlap the latch also pulls its low data line down, and the decision falls between the split of the latch nodes and that of the data lines. Turning the isolation devices off ahead of SAE was tried and set aside, because every form of it added 200 to 330 ps to the access at ss, -40 C, 1.62 V, against the 100 ps left under the limit (vasram design failures, section 25). The next table gives the decision point from slice_read (four reads through both mux legs, trim code 0), on the extracted slice and on a copy of its run folder, edited by a script outside the repository, in which each latch node carries 4 fF of wire to ground, the latch-node wire that the slice drawn at the column pitch is to have, in place of its extracted 12.2 and 12.4 fF (commit 42a553a). The tail split and the latch split are the data-line split and Q - Q_N when SAE passes 0.5 V, the smallest over the four reads and signed in the direction of the value read, the ratio is the smallest of Q - Q_N over the data-line split of the same read, and the overlap runs from SAE at half the supply to ISO at the supply less 0.45 V, the latest over the reads.

| Corner, mode | Tail split (mV) | Latch split (mV) | Ratio (%) | Overlap (ps) | Access (ns) | Same, 4 fF latch wire: tail, latch split (mV), ratio (%), access (ns) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, fast | 112.3 | 33.5 | 29.8 | 81.8 | 3.825 | 127.8, 73.2, 57.2, 3.776 |
| ss, -40 C, 1.62 V, fast | 192.6 | 90.5 | 47.0 | 103.4 | 4.629 | 212.3, 139.6, 65.8, 4.534 |
| ss, -40 C, 1.40 V, low-voltage | 177.7 | 88.6 | 49.8 | 145.4 | 7.791 | 192.0, 130.8, 68.1, 7.638 |
| ff, 85 C, 1.98 V, fast | 69.8 | 3.8 | 5.5 | 72.1 | 3.443 | 83.1, 36.4, 43.8, 3.403 |
| ff, 85 C, 1.98 V, low-voltage | 68.1 | 2.9 | 4.3 | 72.3 | 5.047 | 82.8, 36.9, 44.6, 5.003 |

The pattern benches give the same figures over their timed reads and all eight bits (CI run of a0670f5, extracted slice). split_0 and split_1 are the smallest data-line splits at SAE's half-supply crossing over the reads of 0 and of 1.

| Corner | Mode | split_0 (mV) | split_1 (mV) | Tail split (mV) | Latch split (mV) | Ratio (%) |
|---|---|---|---|---|---|---|
| tt | fast | 238.1 | 163.3 | 120.3 | 41.2 | 34.3 |
| tt | low-voltage | 238.5 | 168.9 | 125.7 | 45.8 | 36.5 |
| ss, -40 C | fast, 1.62 V | 302.8 | 241.4 | 197.6 | 94.5 | 47.9 |
| ss, -40 C | low-voltage, 1.40 V | 245.3 | 210.6 | 191.0 | 95.3 | 49.9 |
| ss, 85 C | fast, 1.62 V | 218.3 | 151.3 | 122.7 | 54.1 | 44.0 |
| ff | fast | 195.2 | 122.3 | 76.3 | 10.2 | 13.4 |
| ff | low-voltage | 195.6 | 127.0 | 80.7 | 13.5 | 16.7 |
| sf, -40 C | fast, 1.62 V | 273.4 | 213.9 | 164.2 | 57.5 | 35.0 |
| sf, -40 C | low-voltage, 1.40 V | 234.1 | 180.6 | 155.9 | 57.3 | 36.7 |
| fs, 85 C | fast, 1.62 V | 196.7 | 135.1 | 110.4 | 49.7 | 45.1 |
| fs, 85 C | low-voltage, 1.40 V | 190.8 | 139.1 | 124.7 | 65.9 | 52.8 |

The access of this choice is that of section 6's table (4.703 ns at ss, -40 C, 1.62 V), and sae_release is 0.109 ns at ss, 1.40 V (trim_step, same run).

The smallest latch split is always a read of 1 through mux leg 1, whose data lines the channel-routed slice unbalances before the row opens (its PRE_N and SAE couple more to DLB and Q_N than to DL and Q), and at ff it leaves 3 to 4 mV on the latch nodes. With the latch nodes' wire at 4 fF and balanced, the same read keeps 36 mV at ff. The read margin, below, measures what each read tolerates. sae_release, the time by which SAE falls before the replica wordline at the end of a read, is unchanged by the choice, because SAE still falls on FIRE_N alone.

The read margin is the offset that a read tolerates. The read-margin bench (read_margin, benches/read_margin.tcl) runs slice_read on the extracted slice with a source in series with the gate of the latch pair that pulls Q_N down, in a copy of the netlist that the bench makes for the run, and forces 70 mV against the value read in each of the four reads (six times the offset run's worst sigma of 10.19 mV, rounded up to 10 mV). The source changes sign in the precharge before each read. A read whose DOUT ends the high phase within 10% of the wrong rail is wrong, and one within neither rail's 10% is late. At tt, a control run in each mode forces twice its own split and must read wrong, which shows that the source acts, opposes the read and has its full size. The sign-off gave these figures (CI run of a0670f5; each control run at tt read all four reads wrong).

| Corner | Fast mode: wrong / late reads | Low-voltage mode: wrong / late reads |
|---|---|---|
| tt | 1 / 0 | 1 / 0 |
| ss, -40 C | 0 / 1 | 0 / 0 |
| ff, 85 C | 2 / 0 | 1 / 0 |
| sf, -40 C | 1 / 0 | 1 / 0 |
| fs, 85 C | 1 / 0 | 1 / 0 |

The read that fails is the read of 1 through mux leg 1 at every corner. `make margin` raises the forced offset against the reads of 0 and, on its own, against the reads of 1, until the weaker read of that value fails, within 2.5 mV, at every corner in both modes (commit db9552c, the netlists of the CI run of section 6). Half the difference of the two flip points is the drawn systematic offset, which also holds the data lines' own imbalance between reads of 0 and of 1.

| Corner | Mode, supply | Reads of 0 fail at (mV) | Reads of 1 fail at (mV) | Systematic offset (mV) |
|---|---|---|---|---|
| tt | fast, 1.80 V | 170.0 | 47.5 | +61.2 |
| tt | low-voltage, 1.80 V | 175.0 | 50.0 | +62.5 |
| ss, -40 C | fast, 1.62 V | 197.5 | 67.5 | +65.0 |
| ss, -40 C | low-voltage, 1.40 V | 177.5 | 75.0 | +51.2 |
| ff, 85 C | fast, 1.98 V | 152.5 | 27.5 | +62.5 |
| ff, 85 C | low-voltage, 1.98 V | 155.0 | 27.5 | +63.8 |
| sf, -40 C | fast, 1.62 V | 162.5 | 47.5 | +57.5 |
| sf, -40 C | low-voltage, 1.40 V | 142.5 | 42.5 | +50.0 |
| fs, 85 C | fast, 1.62 V | 162.5 | 52.5 | +55.0 |
| fs, 85 C | low-voltage, 1.40 V | 155.0 | 60.0 | +47.5 |

The channel-routed slice leans 47.5 to 65.0 mV toward reads of 0, against the 5 mV that the drawn offset is allowed, so a read of 1 through mux leg 1 tolerates only 27.5 to 75.0 mV. The lean comes from the slice's routing: before the row opens, the release of PRE_N leaves DLB and Q_N above DL and Q, and SAE couples 0.88 fF to Q_N against 0.25 fF to Q (vasram architecture, section 13.2). The read-margin rows stand open on the present slice, and the slice drawn at the column pitch, mirrored about the pair's centre line, is to meet them.

![Read access against corner](access_corners.png)

![Read of the slice at tt](read_tt.png)

## 7. Trim codes

TRIM[2:0] selects the tap of the sense-enable chain and so the sense window. The code of each mode is the lowest that gives at least 130 mV of split on both mux legs of the extracted slice at ss, at -40 C and at 85 C, so that every corner keeps at least 100 mV. The trim search (benches/trim_search.py) runs slice_read at ss in both modes, code by code from code 0, and stops at the first code that meets the target at both temperatures, since the sense window grows with every code (model_window_step). The table below is that search's output in the run of section 6, in mV, the smallest of the four reads of the code.

| Mode, supply | Temperature | Code 0 |
|---|---|---|
| fast, 1.62 V | -40 C | 226.9 |
| fast, 1.62 V | 85 C | 140.4 |
| low-voltage, 1.40 V | -40 C | 193.7 |
| low-voltage, 1.40 V | 85 C | 147.0 |

Both modes take code 0, and the pattern benches tie their TRIM pins to it through 10 kohm. The hot end sets the code in both modes. The split at ff, 85 C, where the code is not searched, is the smallest of the macro (122.3 mV in pattern_fast, 109.2 mV in slice_read). The split over all eight codes comes from `make trim-sweep` outside CI (TRIM sweep of slice_read), and the plot below from the trim search of the CI run of commit cbf22bf, on the same read path with the output latch before its matched buffers, when the search still simulated every code.

![Split against trim code at ss](split_trim.png)

## 8. Timed model

model/vasram_model.sv is a timed real-number SystemVerilog model of the macro around the sequencer's own RTL. A read's access and split are

    access = t_clk_q + t_settle + t_wordline + t_window[TRIM] + t_resolve + t_output
    split  = i_cell * t_window[TRIM] / (c_bitline + c_dataline)

and the model drives DOUT at the access time of each read. A read strobe that ends before the sense window closes leaves DOUT unknown, and a write cut short by reset leaves its word unknown. The model bench (benches/model/model.tcl) simulates the read path and the slice at the corner it runs at, writes these parameters, runs the model in Icarus on the 11-cycle cut of the fast pattern, runs the same cut on transistors, and compares the worst access. The parameters at tt are given below (model bench, tt, extracted slice, in the run of section 6).

| Parameter | Value at tt | From |
|---|---|---|
| t_clk_q | 2.404 ns | CLK to WL_EN at the timing block, co-simulated sequencer and seq_io |
| t_settle | 0.234 ns | WL_EN to the row enable |
| t_wordline | 0.443 ns | row enable to the far end of the replica wordline |
| t_window, codes 0 to 7 | 0.403, 0.430, 0.493, 0.523, 0.587, 0.617, 0.664, 0.694 ns | replica wordline to SAE |
| t_resolve | 0.128 ns | SAE to the latch node |
| t_output | 0.257 ns | latch node to DOUT with 20 fF, through the matched buffers and the NOR SR latch |
| i_cell | 58.9 uA | read current of a cell, operating point |
| c_bitline, c_dataline | 18.3 fF, 37.5 fF | small-signal capacitance of the extracted slice |

With these the model gives an access of 3.869 ns on the 11-cycle cut against 3.849 ns from the transistors, an error of 0.52% (limit 15%). The stage delays come from one deck that holds the read path of one bit with the other seven bits' wiring, so the agreement shows that this reduced read path stands for the whole macro, and the model's sum of stages reproduces it.

The model's split is about 2.5 times the transistors' at tt (426 against 170 mV), because the equation counts the full cell current over the whole window, while the wordline is still rising at the start of the window and the split is shared between bitline and data line. No row judges the model's split, and the access is the figure that the model is held to.

## 9. Sequencer

The sequencer (rtl/sequencer.sv) registers the address and write data at the rising edge and builds each strobe from a toggle pair: a flop on the rising edge that departs from its falling-edge copy to start the strobe, and the copy that catches up at the falling edge to end it, so every strobe is one XOR after two flops and cannot glitch. RD_EN, WR_EN and WL_EN each have their own pair, and PRE_N equals WL_EN. RST_N gates each strobe after its XOR, because the routed sequencer clears its falling-edge flops later than the others and a reset after an odd number of accesses would otherwise pulse the strobes while A_Q and D_Q select word 0. Synthesis maps each XOR and its gate into an XNOR2 and a NOR2B. The stock OpenROAD flow (flow/run.sh) synthesises, places and routes it on sky130_fd_sc_hd at 100 MHz with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) corners and a 5% derate, and times the routed design with one corner's Liberty at a time. The table gives its figures from one run of the flow bench (`signoff sim signoff/vasram.toml flow`) on the gated sequencer.

| Figure | ss_n40C_1v60 | ff_n40C_1v95 | ss_n40C_1v40 |
|---|---|---|---|
| worst setup or hold slack (ns) | 0.078 | 0.327 | hold 0.254 |
| setup slack to any register (ns) | 1.541 | 2.648 | 0.143 |
| recovery slack (ns) | 0.914 | 0.621 | 1.204 |
| skew between the clears (ns) | 1.255 | 0.430 | 2.375 |
| CLK to output (ns) | 2.122 | 0.679 | 3.695 |
| route violations | 0 | | |

The skew between the clears is the latest arrival of the assertion of RST_N at a falling-edge flop's clear after the earliest at a rising-edge flop's. The flow times the flops' preset and clear arcs and treats the assertion of RST_N as a false path, because every flop that it reaches through a clear is held in reset with it and every output that it reaches is cleared or gated.

The inputs CE, WE, A and D must be stable from 3.0 ns before to 0.5 ns after the rising edge of CLK, and RST_N must rise in the low phase of CLK, from 0.5 ns after the falling edge to 0.5 ns before the rising edge. The flow constrains every output to 2.2 ns from the edge that launches it.

The transistor benches co-simulate the sequencer through Verilator with an output delay of 2.2 ns in fast mode and 3.8 ns in the low-voltage mode at every corner, which is the routed figure at the slow corner rounded up, so the access figures of section 6 carry the sequencer's slowest delay. The sequencer's testbench runs around the timed model in Icarus (benches/sequencer_tb.sv): every address written and read in both checkerboards, reads right after writes, back-to-back reads of complementing words, cycles with CE low, resets in the middle of a read and of a write, and 400 random operations from a fixed seed, 7,397 checks in all. A separate reset run counts the outputs left unknown after reset. A transistor bench of the whole macro (reset) writes three words, asserts RST_N for one period after the odd number of accesses and reads the words back, with the co-simulated falling-edge flops cleared 1.26 ns late (the skew at ss_n40C_1v60, rounded up); it reads every word back at all five corners, and with the gate removed it read 00 from word 0 at ss, -40 C.

## 10. Known limits

- The read energy misses the specification's limit of 4 pJ with 4.96 pJ at tt on the extracted slice. By block (section 6), 1.10 pJ of it goes to the timing block with its ISO driver, mostly PRE_N and ISO into the slice, 0.89 pJ to the sense enable chain with the row end and the SAE driver, 0.70 pJ to the sense amplifiers with their latch-node precharge, and 0.66 pJ to the output latches.
- With 70 mV forced against the read, a read of 1 through mux leg 1 reads wrong at tt, ff, sf and fs in both modes and is late at ss, -40 C, 1.62 V in fast mode. The channel-routed slice leans 47.5 to 65.0 mV toward reads of 0 (section 6), so a read of 1 tolerates 27.5 to 75.0 mV of offset against a sense offset sigma of 10.19 mV.
- The split at ff, 85 C is 122.3 mV in fast mode and 127.0 mV in the low-voltage mode (pattern benches), and 109.2 mV in slice_read, above the limit of 100 mV and below the 130 mV that the trim code holds at ss.
- The access at ss, -40 C (4.703 ns) carries the sequencer's 2.2 ns, and leaves 0.297 ns to the limit of 5 ns.
- The sign-off simulates the slice's extraction as fixed capacitors at every corner, which the corners' res and cap settings do not scale. The crossing runs outside CI, with the PDK's maximum and minimum extractions, were run on the read path before its revision (trim code 2) and have not been run again.
- The sense offset is 9.3 to 10.2 mV sigma, untrimmed, against the limit of 15 mV, while the split at sense enable is at least 122.3 mV.
- The sequencer's delay is taken at the slow corner for every corner, so the access at ff is pessimistic by about 1.5 ns (0.679 ns at ff_n40C_1v95 against the 2.2 ns simulated).
- A reset asserted in the middle of a write clears A_Q and D_Q and ends the strobes through their gate at about the same time. No timing figure compares the two, and no transistor bench asserts reset during an access, so reset is to be asserted between accesses.
- The model's split is about 2.5 times the transistors' (section 8), and its agreement on access rests on a read-path deck rather than on separately characterised blocks.
- The whole sign-off took 158.3 core minutes (`.ci/run` on a clean clone of a0670f5), within the budget of 180, and on a machine with 2 cores it would take about 80 min of CI's 120 min. The same netlists took 270.5 core minutes and 42 min 42 s on a clean clone of b1cbe8b, where every pattern run took the same time points and 1.6 to 1.9 times as long, so the budget holds only on a machine as fast per core as the first, and it stands on signoff/pending. One pattern_fast run takes up to 11 min 14 s (sf, a0670f5) and 19 min 24 s (sf, b1cbe8b) against a budget of 10 min.
