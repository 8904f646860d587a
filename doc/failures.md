# vasram design failures

Each entry is a failure met while the macro was built, with its cause and its fix. Figures name the bench, corner and view that showed them.

## 1. Column outside the slice schematic

signoff refused the first netlist because spice/slice.sp instantiated a `column` subcircuit defined in a separate file. A listed cell must carry every subcircuit it uses. The column is now defined in spice/slice.sp, and bit.sp uses the same definition for the neighbouring column.

## 2. Pass-gate tap select too slow

The first sae_delay selected its tap through a three-level tree of minimum transmission gates. On a chain bench at tt, 1.80 V, the tree alone took 220 ps and code 0 gave a 600 ps window from the replica wordline to SAE. The fix is a NAND3 per tap (tap, one-hot select, RD_EN), two NAND4 and a NOR2. Tap 0 is the replica wordline itself, and the window at code 0 fell to 224 ps (tt) and 337 ps (ss, 1.62 V, -40 C).

## 3. Bitlines fully discharged in a read

The cell reads with about 150 uA at tt, 1.80 V, about five times the 30 uA that the first budget assumed, so a half-selected bitline with 20 fF falls about 3 V/ns. With the first read-end path (three inverters after SAE, then the NOR, buffers, predecoder and row driver) the wordline stayed open 1.4 ns. Every bitline of the row reached 0 V, the split at SAE was 1.78 V and the read energy 4.9 pJ (short pattern, tt, schematic). Moving the tap and ending the row enable with NAND(WLS, SAE_N) shortened the pulse, and the split fell to 260 mV, but the bitlines of the open row still swing about 1.6 V. The read energy stays above its budget; see the README for the measured figure.

## 4. SKY130 netlist set-up time

Each sky130_fd_pr__nfet_01v8 and pfet_01v8 instance is a subcircuit holding its own model cards with instance parameters. ngspice 45 builds the macro's 2,700 devices in about 165 s, before the first time step, and the cost grows faster than linearly (300 devices 2.7 s, 1,200 devices 23 s, 2,400 devices 125 s, flat deck of one device type). It is a fixed cost of every whole-macro run and sits outside the design; it is recorded with the bench times in the README.

## 5. vlnggen and SystemVerilog file names

vlnggen names the library after the first argument that ends in .v and ignores .sv files, so the first build wrote a library called `.so`. The Makefile copies the sources to .v names and passes -sv and the top module.
