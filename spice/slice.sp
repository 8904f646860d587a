* ----------------------------------------------------------------------
* slice.sp  one column with its sense and write path
* ----------------------------------------------------------------------
* The neighbouring column (A0 = 1) sits outside the slice and reaches it
* on BLN/BLBN through the second mux leg. It stays a schematic with its
* estimated bitline wire, in spice/neighbour_column.sp. The slice is drawn
* (layout/slice.tcl), so neither it nor its column holds a capacitor: the
* wires come from the extraction.

.subckt slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 BL BLB BLN BLBN PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D
+ Q Q_N VDD VSS

XCOL BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+    WL14 WL15 PRE_N VDD VSS column

* column mux
XLEG0 BL  BLB  DL DLB SEL0 SEL0_N VDD VSS mux_leg
XLEG1 BLN BLBN DL DLB SEL1 SEL1_N VDD VSS mux_leg

* data lines
XDLPRE DL DLB PRE_N VDD precharge
XSA    DL DLB SAE ISO PRE_N Q Q_N VDD VSS sense_amp
XWD    DL DLB D WR_EN VDD VSS write_driver

.ends slice

* ----------------------------------------------------------------------
* Column, as drawn in the slice
* ----------------------------------------------------------------------

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PRE_N VDD VSS

XC0  BL BLB WL0  VDD VSS bitcell
XC1  BL BLB WL1  VDD VSS bitcell
XC2  BL BLB WL2  VDD VSS bitcell
XC3  BL BLB WL3  VDD VSS bitcell
XC4  BL BLB WL4  VDD VSS bitcell
XC5  BL BLB WL5  VDD VSS bitcell
XC6  BL BLB WL6  VDD VSS bitcell
XC7  BL BLB WL7  VDD VSS bitcell
XC8  BL BLB WL8  VDD VSS bitcell
XC9  BL BLB WL9  VDD VSS bitcell
XC10 BL BLB WL10 VDD VSS bitcell
XC11 BL BLB WL11 VDD VSS bitcell
XC12 BL BLB WL12 VDD VSS bitcell
XC13 BL BLB WL13 VDD VSS bitcell
XC14 BL BLB WL14 VDD VSS bitcell
XC15 BL BLB WL15 VDD VSS bitcell

XPRE BL BLB PRE_N VDD precharge

.ends column
