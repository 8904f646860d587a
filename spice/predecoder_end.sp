* ----------------------------------------------------------------------
* predecoder_end.sp  2:4 predecoder with enable and read row end
* ----------------------------------------------------------------------
* ROW_END rises at the end of a read and pulls the selected B line low,
* which closes the row two gates later. Each output is a NOR of its NAND3
* and ROW_END, so ROW_END meets no contention. The four NORs share the
* PMOS that ROW_END gates, because at most one line is high at a time;
* that keeps ROW_END's load at 12 um of gate.

.subckt predecoder_end A0 A1 EN ROW_END P3 P2 P1 P0 VDD VSS

* shared pull-up of the four NOR outputs
XTOP TOP ROW_END VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* address complements
XI0N A0_N A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P A0_N A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N A1_N A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P A1_N A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* P0 = A1_N A0_N EN, not ROW_END, NMOS stack three times the unit
XP0A N0 A0_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP0B N0 A1_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP0C N0 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN0A N0 A0_N S0A VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN0B S0A A1_N S0B VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN0C S0B EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XO0A P0 N0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO0B P0 ROW_END VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO0C P0 N0 TOP VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P1 = A1_N A0 EN, not ROW_END
XP1A N1 A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1B N1 A1_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1C N1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1A N1 A0 S1A VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN1B S1A A1_N S1B VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN1C S1B EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XO1A P1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1B P1 ROW_END VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1C P1 N1 TOP VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P2 = A1 A0_N EN, not ROW_END
XP2A N2 A0_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2B N2 A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2C N2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2A N2 A0_N S2A VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN2B S2A A1 S2B VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN2C S2B EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XO2A P2 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2B P2 ROW_END VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2C P2 N2 TOP VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P3 = A1 A0 EN, not ROW_END
XP3A N3 A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3B N3 A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3C N3 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3A N3 A0 S3A VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN3B S3A A1 S3B VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN3C S3B EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XO3A P3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3B P3 ROW_END VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3C P3 N3 TOP VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* predecode lines across 16 rows
CW0 P0 VSS 5f
CW1 P1 VSS 5f
CW2 P2 VSS 5f
CW3 P3 VSS 5f

.ends predecoder_end
