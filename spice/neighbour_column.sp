* ----------------------------------------------------------------------
* neighbour_column.sp  the neighbouring column of a bit, as a schematic
* ----------------------------------------------------------------------
* The column with A0 = 1 beside each slice. It is the slice's column
* (spice/slice.sp) with the bitline wire as an estimate, since only the
* slice is drawn.

.subckt neighbour_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD VSS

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

* bitline wire, from the drawn column's extraction less the mux-row stretch
* that the slice itself carries (12.2 fF a bitline in all)
CBL  BL  VSS 9f
CBLB BLB VSS 9f

.ends neighbour_column
