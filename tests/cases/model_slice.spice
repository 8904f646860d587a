* subcircuits with capacitors, for the wiring sums
.subckt other SAE VSS
C1 SAE VSS 100f
.ends other
.subckt slice SAE ISO
+ WL0 VSS
C1 SAE VSS 1e-15
C2 SAE ISO 0.5f
C3 ISO net7 2e-15
c4 wl0 VSS 3f
XM1 SAE ISO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends slice
