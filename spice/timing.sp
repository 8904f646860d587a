* ----------------------------------------------------------------------
* timing.sp  wordline, precharge, isolation and write timing
* ----------------------------------------------------------------------

.subckt timing WL_EN WR_EN PRE_REQ_N SAE_N FIRE_N RWL WLE REN WRE ISO PRE_N
+ VDD VSS

* ----------------------------------------------------------------------
* Address settle delay
* ----------------------------------------------------------------------
* One long-channel inverter holds the row enable back until the
* predecoder inputs have settled. WL_EN leaves the sequencer through an
* XOR and a gate after its flops, so it follows A_Q, and the predecoders
* add only their complement inverter to the address path.

XS1N  WLS_N WL_EN VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.30 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1P  WLS_N WL_EN VDD  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.30 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------
* Read wordline end
* ----------------------------------------------------------------------
* ROW_END closes a read row in the B predecoder. The row enable also drops
* on SAE_N and stays low until the replica wordline falls, so the row
* cannot reopen when END_N is precharged at the end of the read.

XR1N  WLS   WLS_N VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1P  WLS   WLS_N VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* row enable, NAND(WLS, SAE_N) and a driver for the eight predecoder gates
XW1A  WE1   WLS   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58
XW1B  WE1   SAE_N VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58
XW1C  WE1   SAE_N WN1  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XW1D  WN1   WLS   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XW3N  WLE   WE1   VSS  VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XW3P  WLE   WE1   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.0  L=0.18 ad=1.16  as=1.16  pd=8.58 ps=8.58

* replica enable, same gates with the read end tied off
XV1A  VE1   WLS   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58
XV1B  VE1   VDD   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58
XV1C  VE1   VDD   VN1  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XV1D  VN1   WLS   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XV3N  REN   VE1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XV3P  REN   VE1   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------
* Write enable and isolation
* ----------------------------------------------------------------------

XE0N  WR_N  WR_EN VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE0P  WR_N  WR_EN VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NOR(WR_N, WLS_N), then 32 um of write-driver gate
XE1A  EN1   WR_N  VDD  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XE1B  WE3   WLS_N EN1  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XE1C  WE3   WR_N  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1D  WE3   WLS_N VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2N  WRE_N WE3   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE2P  WRE_N WE3   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XE3N  WRE   WRE_N VSS  VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XE3P  WRE   WRE_N VDD  VDD sky130_fd_pr__pfet_01v8 W=4.0  L=0.18 ad=1.16  as=1.16  pd=8.58 ps=8.58

* ISO = SAE or WRE, held until the precharge starts. A write ends while
* its data line is still at 0 V and the precharge waits for the replica
* wordline, so releasing ISO with WRE pulled a latch node to half supply.
* The read term is FIRE_N, the sense enable's own domino node, because
* taking it after the SAE driver left the isolation on while the latch
* resolved, and the latch then pulled its data line and bitline down.
* ISO = NAND(FIRE_N, WRE_N, HOLD_N), HOLD_N = NAND(ISO, PRE_N)
XI1A  ISO   FIRE_N VDD  VDD sky130_fd_pr__pfet_01v8 W=4.0  L=0.18 ad=1.16  as=1.16  pd=8.58 ps=8.58
XI1B  ISO   WRE_N  VDD  VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XI1C  ISO   HOLD_N VDD  VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XI1D  ISO   FIRE_N I1   VSS sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XI1E  I1    WRE_N  I2   VSS sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XI1F  I2    HOLD_N VSS  VSS sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XH1A  HOLD_N ISO   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1B  HOLD_N PRE_N VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1C  HOLD_N ISO   H1   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1D  H1    PRE_N  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Precharge interlock
* ----------------------------------------------------------------------
* The precharge waits for the replica wordline to fall well below half
* the supply (the detector is skewed low), so no row is still open when
* the bitlines are pulled up.

XL1N  RWL_LO RWL  VSS  VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XL1P  RWL_LO RWL  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1N  PREQ  PRE_REQ_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1P  PREQ  PRE_REQ_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND(PREQ, RWL_LO)
XQ2A  PR1   PREQ  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ2B  PR1   RWL_LO VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ2C  PR1   PREQ  Q1   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ2D  Q1    RWL_LO VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* about 70 um of precharge and latch-node PMOS gate
XQ3N  PR2   PR1   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XQ3P  PR2   PR1   VDD  VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
XQ4N  PRE_N PR2   VSS  VSS sky130_fd_pr__nfet_01v8 W=4.0  L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XQ4P  PRE_N PR2   VDD  VDD sky130_fd_pr__pfet_01v8 W=8.0  L=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ----------------------------------------------------------------------
* Wires
* ----------------------------------------------------------------------

CWPRE PRE_N VSS 20f
CWWLE WLE   VSS 10f
CWWRE WRE   VSS 10f
CWISO ISO   VSS 10f

.ends timing
