* ----------------------------------------------------------------------
* seq_io.sp  receivers and drivers around the co-simulated sequencer
* ----------------------------------------------------------------------
* seq_io has its own supply pin (VDDS) so that its current can be read
* apart from the array's. Every channel is a two-inverter buffer.

* receiver, minimum size: it drives only the sequencer's input
.subckt seq_io_receiver IN OUT VDD VSS
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends seq_io_receiver

* light driver, for PRE_N and WR_EN, which reach one inverter of the
* timing block and are off the access path
.subckt seq_io_light IN OUT VDD VSS
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends seq_io_light

* driver, 4x: it drives the access path (WL_EN, the address), the read
* strobe's domino feet and the data nets
.subckt seq_io_buffer IN OUT VDD VSS
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends seq_io_buffer

.subckt seq_io CLK RST_N CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0
+ CLK_I RST_N_I CE_I WE_I A4_I A3_I A2_I A1_I A0_I D7_I D6_I D5_I D4_I D3_I
+ D2_I D1_I D0_I
+ PRE_N_S WL_EN_S RD_EN_S WR_EN_S AQ4_S AQ3_S AQ2_S AQ1_S AQ0_S DQ7_S DQ6_S
+ DQ5_S DQ4_S DQ3_S DQ2_S DQ1_S DQ0_S
+ PRE_N_Q WL_EN_Q RD_EN_Q WR_EN_Q AQ4 AQ3 AQ2 AQ1 AQ0 DQ7 DQ6 DQ5 DQ4 DQ3
+ DQ2 DQ1 DQ0 VDDS VSS

* ----------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------

XICLK     CLK    CLK_I     VDDS VSS seq_io_receiver
XIRST_N   RST_N  RST_N_I   VDDS VSS seq_io_receiver
XICE      CE     CE_I      VDDS VSS seq_io_receiver
XIWE      WE     WE_I      VDDS VSS seq_io_receiver
XIA4      A4     A4_I      VDDS VSS seq_io_receiver
XIA3      A3     A3_I      VDDS VSS seq_io_receiver
XIA2      A2     A2_I      VDDS VSS seq_io_receiver
XIA1      A1     A1_I      VDDS VSS seq_io_receiver
XIA0      A0     A0_I      VDDS VSS seq_io_receiver
XID7      D7     D7_I      VDDS VSS seq_io_receiver
XID6      D6     D6_I      VDDS VSS seq_io_receiver
XID5      D5     D5_I      VDDS VSS seq_io_receiver
XID4      D4     D4_I      VDDS VSS seq_io_receiver
XID3      D3     D3_I      VDDS VSS seq_io_receiver
XID2      D2     D2_I      VDDS VSS seq_io_receiver
XID1      D1     D1_I      VDDS VSS seq_io_receiver
XID0      D0     D0_I      VDDS VSS seq_io_receiver

* ----------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------

XOPRE_N   PRE_N_S   PRE_N_Q   VDDS VSS seq_io_light
XOWL_EN   WL_EN_S   WL_EN_Q   VDDS VSS seq_io_buffer
XORD_EN   RD_EN_S   RD_EN_Q   VDDS VSS seq_io_buffer
XOWR_EN   WR_EN_S   WR_EN_Q   VDDS VSS seq_io_light
XOAQ4     AQ4_S     AQ4       VDDS VSS seq_io_buffer
XOAQ3     AQ3_S     AQ3       VDDS VSS seq_io_buffer
XOAQ2     AQ2_S     AQ2       VDDS VSS seq_io_buffer
XOAQ1     AQ1_S     AQ1       VDDS VSS seq_io_buffer
XOAQ0     AQ0_S     AQ0       VDDS VSS seq_io_buffer
XODQ7     DQ7_S     DQ7       VDDS VSS seq_io_buffer
XODQ6     DQ6_S     DQ6       VDDS VSS seq_io_buffer
XODQ5     DQ5_S     DQ5       VDDS VSS seq_io_buffer
XODQ4     DQ4_S     DQ4       VDDS VSS seq_io_buffer
XODQ3     DQ3_S     DQ3       VDDS VSS seq_io_buffer
XODQ2     DQ2_S     DQ2       VDDS VSS seq_io_buffer
XODQ1     DQ1_S     DQ1       VDDS VSS seq_io_buffer
XODQ0     DQ0_S     DQ0       VDDS VSS seq_io_buffer

.ends seq_io
