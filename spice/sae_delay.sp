* ----------------------------------------------------------------------
* sae_delay.sp  trimmed sense-enable delay chain
* ----------------------------------------------------------------------

.subckt sae_delay RWL TRIM2 TRIM1 TRIM0 RD_EN SAE SAE_N VDD VSS

* ----------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------
* Each stage pulls down through two stacked NMOS so that its delay tracks
* the cell's access and pull-down pair across the skewed corners.

XP1    C1   RWL  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA1   C1   RWL  S1   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB1   S1   RWL  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2    C2   C1   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2   C2   C1   S2   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB2   S2   C1   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3    C3   C2   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA3   C3   C2   S3   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB3   S3   C2   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4    C4   C3   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA4   C4   C3   S4   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB4   S4   C3   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP5    C5   C4   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA5   C5   C4   S5   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB5   S5   C4   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP6    C6   C5   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA6   C6   C5   S6   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB6   S6   C5   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP7    C7   C6   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA7   C7   C6   S7   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB7   S7   C6   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP8    C8   C7   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA8   C8   C7   S8   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB8   S8   C7   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP9    C9   C8   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA9   C9   C8   S9   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB9   S9   C8   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP10   C10  C9   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA10  C10  C9   S10  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB10  S10  C9   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP11   C11  C10  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA11  C11  C10  S11  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB11  S11  C10  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP12   C12  C11  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA12  C12  C11  S12  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB12  S12  C11  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP13   C13  C12  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA13  C13  C12  S13  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB13  S13  C12  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP14   C14  C13  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA14  C14  C13  S14  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB14  S14  C13  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fifteenth stage loads the last tap like the others
XP15   C15  C14  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA15  C15  C14  S15  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB15  S15  C14  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Tap select
* ----------------------------------------------------------------------
* TRIM arrives through 10 kohm and is static, so the decoder is minimum
* size. The tap path is NAND3, NAND4, NOR2 and the driver; a pass-gate
* tree here cost 220 ps at tt.

XT0N   TN0   TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT0P   TN0   TRIM0 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1N   TN1   TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P   TN1   TRIM1 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2N   TN2   TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P   TN2   TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* one-hot selects, NOR3 of the bits that must be low
XK0A   K0A   TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0B   K0B   TRIM1 K0A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0C   SEL0  TRIM0 K0B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0D   SEL0  TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0E   SEL0  TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0F   SEL0  TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1A   K1A   TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1B   K1B   TRIM1 K1A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1C   SEL1  TN0   K1B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1D   SEL1  TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1E   SEL1  TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1F   SEL1  TN0   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2A   K2A   TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2B   K2B   TN1   K2A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2C   SEL2  TRIM0 K2B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2D   SEL2  TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2E   SEL2  TN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2F   SEL2  TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3A   K3A   TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3B   K3B   TN1   K3A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3C   SEL3  TN0   K3B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3D   SEL3  TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3E   SEL3  TN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3F   SEL3  TN0   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4A   K4A   TN2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4B   K4B   TRIM1 K4A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4C   SEL4  TRIM0 K4B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4D   SEL4  TN2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4E   SEL4  TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4F   SEL4  TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5A   K5A   TN2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5B   K5B   TRIM1 K5A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5C   SEL5  TN0   K5B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5D   SEL5  TN2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5E   SEL5  TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5F   SEL5  TN0   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6A   K6A   TN2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6B   K6B   TN1   K6A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6C   SEL6  TRIM0 K6B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6D   SEL6  TN2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6E   SEL6  TN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6F   SEL6  TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7A   K7A   TN2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7B   K7B   TN1   K7A   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7C   SEL7  TN0   K7B   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7D   SEL7  TN2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7E   SEL7  TN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7F   SEL7  TN0   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tap gates, NAND3(tap, select, RD_EN)
XY0A   Y0    RWL    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY0B   Y0    SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY0C   Y0    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY0D   Y0    RWL    Y0S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY0E   Y0S   SEL0  Y0T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY0F   Y0T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY1A   Y1    C2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY1B   Y1    SEL1  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY1C   Y1    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY1D   Y1    C2    Y1S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY1E   Y1S   SEL1  Y1T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY1F   Y1T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY2A   Y2    C4    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY2B   Y2    SEL2  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY2C   Y2    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY2D   Y2    C4    Y2S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY2E   Y2S   SEL2  Y2T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY2F   Y2T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY3A   Y3    C6    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY3B   Y3    SEL3  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY3C   Y3    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY3D   Y3    C6    Y3S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY3E   Y3S   SEL3  Y3T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY3F   Y3T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY4A   Y4    C8    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY4B   Y4    SEL4  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY4C   Y4    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY4D   Y4    C8    Y4S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY4E   Y4S   SEL4  Y4T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY4F   Y4T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY5A   Y5    C10   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY5B   Y5    SEL5  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY5C   Y5    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY5D   Y5    C10   Y5S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY5E   Y5S   SEL5  Y5T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY5F   Y5T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY6A   Y6    C12   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY6B   Y6    SEL6  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY6C   Y6    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY6D   Y6    C12   Y6S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY6E   Y6S   SEL6  Y6T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY6F   Y6T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY7A   Y7    C14   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY7B   Y7    SEL7  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY7C   Y7    RD_EN VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY7D   Y7    C14   Y7S   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY7E   Y7S   SEL7  Y7T   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY7F   Y7T   RD_EN VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* merge, NAND4 twice
XZ0P0  Z0    Y0    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ0P1  Z0    Y1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ0P2  Z0    Y2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ0P3  Z0    Y3    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ0N0  Z0    Y0    Z0S1  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ0N1  Z0S1  Y1    Z0S2  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ0N2  Z0S2  Y2    Z0S3  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ0N3  Z0S3  Y3    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ1P0  Z1    Y4    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ1P1  Z1    Y5    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ1P2  Z1    Y6    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ1P3  Z1    Y7    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZ1N0  Z1    Y4    Z1S1  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ1N1  Z1S1  Y5    Z1S2  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ1N2  Z1S2  Y6    Z1S3  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ1N3  Z1S3  Y7    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAE_N = NOR(Z0, Z1)
XEP1   SE    Z0    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEP2   SAE_N Z1    SE    VDD  sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEN1   SAE_N Z0    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2   SAE_N Z1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------

* eight latch tails of 2 um and the wire
XDN    SAE   SAE_N VSS   VSS  sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP    SAE   SAE_N VDD   VDD  sky130_fd_pr__pfet_01v8 W=4.0  L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

CW     SAE   VSS   12f

.ends sae_delay
