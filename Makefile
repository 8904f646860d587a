# ----------------------------------------------------------------------
# Makefile  build, tests and sign-off of the vasram macro
# ----------------------------------------------------------------------

VLNGGEN  := /usr/local/share/ngspice/scripts/vlnggen
BUILD    := build
COSIM    := $(BUILD)/rtl/sequencer_cosim.so
SKEW     := $(BUILD)/rtl_skew/sequencer_skew_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
comma    := ,
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all cosim layout slice-png plots patterns reset test signoff pending \
        clean trim-sweep crossings sequencer flow model wiring-scale energy \
        step-check margin

all: cosim

# ----------------------------------------------------------------------
# Sequencer co-simulation library
# ----------------------------------------------------------------------
# vlnggen names the library after the first .v file it is given, so the
# SystemVerilog sources are copied under that extension and read with -sv.

cosim: $(COSIM) $(SKEW)

$(COSIM): rtl/sequencer.sv rtl/sequencer_cosim.sv
	rm -rf $(BUILD)/rtl
	mkdir -p $(BUILD)/rtl
	cp rtl/sequencer_cosim.sv $(BUILD)/rtl/sequencer_cosim.v
	cp rtl/sequencer.sv $(BUILD)/rtl/sequencer.v
	cd $(BUILD)/rtl && ngspice -b -- $(VLNGGEN) -sv -Wall \
	    --top-module sequencer_cosim sequencer_cosim.v sequencer.v
	test -f $@

# The reset bench's top clears the falling-edge flops late by forcing them
# from outside, which Verilator reports as flops with both a synchronous
# and an asynchronous use (SYNCASYNCNET).
$(SKEW): rtl/sequencer.sv benches/sequencer_skew_cosim.sv
	rm -rf $(BUILD)/rtl_skew
	mkdir -p $(BUILD)/rtl_skew
	cp benches/sequencer_skew_cosim.sv $(BUILD)/rtl_skew/sequencer_skew_cosim.v
	cp rtl/sequencer.sv $(BUILD)/rtl_skew/sequencer.v
	cd $(BUILD)/rtl_skew && ngspice -b -- $(VLNGGEN) -sv -Wall -Wno-SYNCASYNCNET \
	    --top-module sequencer_skew_cosim sequencer_skew_cosim.v sequencer.v
	test -f $@

# ----------------------------------------------------------------------
# Layout of the column slice
# ----------------------------------------------------------------------
# Magic draws the slice from the kit's device generators and writes the
# GDS that signoff/slice.toml judges. It takes about a second, so it is
# always redrawn. slice-png draws doc/slice_layout.png from that GDS.

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_GDS := $(BUILD)/layout/slice.gds
PYTHON_EXE ?= python3

layout:
	mkdir -p $(BUILD)/layout
	rm -f $(SLICE_GDS)
	SLICE_GDS=$(SLICE_GDS) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/slice.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep '^SLICE ' $(BUILD)/layout/magic.log
	test -f $(SLICE_GDS)

slice-png: layout
	$(PYTHON_EXE) layout/slice_png.py $(SLICE_GDS) doc/slice_layout.png

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------
# A read at tt from slice_read, and from the last whole sign-off of the
# macro (make test, build/signoff/vasram) the trim search's splits and
# the pattern benches' access at each corner; PNGs in doc/.

READ_RUN := $(BUILD)/signoff/vasram.sim.slice_read/spec/slice_read/tt

plots: layout
	test -f $(BUILD)/signoff/vasram/report.json
	signoff sim signoff/vasram.toml slice_read --corner tt
	python3 benches/datasheet_plots.py $(READ_RUN) $(BUILD)/signoff/vasram doc

# ----------------------------------------------------------------------
# Sequencer flow
# ----------------------------------------------------------------------
# The stock ORFS flow on the sequencer, on one thread, into build/flow.
# signoff runs the same script in its own folder as the bench flow.

flow:
	SIGNOFF_DIR=$(BUILD)/flow sh flow/run.sh

# ----------------------------------------------------------------------
# Main job: both patterns at typical
# ----------------------------------------------------------------------
# --at temp=27 keeps the run at the typical corner's own temperature; the
# access rows would otherwise add their -40 C and 85 C runs.

patterns: $(COSIM)
	signoff sim signoff/vasram.toml pattern_fast pattern_lv --corner tt --at temp=27

# ----------------------------------------------------------------------
# Reset bench at typical
# ----------------------------------------------------------------------

reset: $(SKEW) layout
	signoff sim signoff/vasram.toml reset --corner tt

# ----------------------------------------------------------------------
# Sequencer testbenches
# ----------------------------------------------------------------------
# The self-checking testbench and the reset run, in Icarus around the
# model, as the sign-off's sequencer bench runs them; logs in build/sequencer.

sequencer:
	tclsh benches/sequencer.tcl $(BUILD)/sequencer

# ----------------------------------------------------------------------
# Short benches outside CI
# ----------------------------------------------------------------------
# JOBS is the number of ngspice runs at once.
#
# trim-sweep: slice_read over the eight TRIM codes at ss, -40 C and 85 C,
# in fast mode (1.62 V, 10 ns period) and in the low-voltage mode (1.40 V,
# 40 ns period), and at tt, 27 C, 1.80 V; table and the fit of split
# against SAE time in build/trim_sweep.md.
#
# crossings: each block's shortest bench once at each corner crossing
# (benches/crossings.py), with the 11-cycle cuts of both pattern benches
# (SHORT_PATTERNS, from gen_pattern.tcl -short in build/short), and the
# slice's benches with its wiring from the PDK's maximum and minimum
# capacitance extraction (wiring-scale); figures in build/crossings.md, of
# which a run rewrites only the sections it runs.
# CROSSING_BENCHES, SHORT_PATTERNS and CROSSINGS narrow the run, e.g.
#   make crossings CROSSING_BENCHES=trim_step CROSSINGS=ss_cold_1v40
#
# model: the model bench at tt (block simulations, model.params, the model
# in Icarus and the 11-cycle transistor read), about 4 min on one core,
# with its files in build/signoff/vasram.sim.model/spec/model/tt.
#
# step-check: the 11-cycle cut of each pattern bench at tt, ss at -40 C
# and ff, with its tolerance windows against a 10 ps maximum step at the
# tight tolerances (benches/step_check.py); table in build/step_check.md.
#
# wiring-scale: the slice extracted in the kit's maximum and minimum
# capacitance styles and with its wires widened and narrowed by the kit's
# width tolerance, each net against the nominal extraction, in
# build/wiring_scale/wiring_scale.md. Its maximum and minimum extractions
# give the wiring crossings their capacitors.

#
# energy: the 11-cycle cut of pattern_fast at tt, 27 C, on the extracted
# slice, with each block group on its own supply source in a generated
# copy of the netlist (benches/energy.tcl); the read energy of each group
# beside the run's energy_pj, printed and in build/energy/energy.md. One
# ngspice run, about 2 min 20 s of CPU.
#
# margin: the offset forced against a read at the gate of one latch pair
# (benches/read_margin.tcl) bisected, at each corner in both modes, until
# a read of 0 and, on its own, a read of 1 fails, on the extracted slice;
# flip points and the drawn systematic offset (half their difference) in
# build/margin/margin.md. MARGIN_CORNERS narrows the run, e.g.
#   make margin MARGIN_CORNERS=tt,ff

JOBS             ?= 2
SHORT_PATTERNS   ?= pattern_fast pattern_lv
CROSSING_BENCHES ?= snm,offset,trim_step,slice_read,standby
CROSSINGS        ?= ss_cold_1v62,ss_cold_1v40,ff_hot_1v40,fs_hot_1v40,sf_cold_1v98,ss_rclow,ff_rchigh,ss_wire_high,ss_wire_low,ff_wire_high,ff_wire_low,fs_wire_high,ff_1v40_wire_high
TRIM_CODES       := 0,1,2,3,4,5,6,7
MARGIN_CORNERS   ?= tt,ss,ff,sf,fs

trim-sweep:
	mkdir -p $(BUILD)/trim_sweep
	signoff sim signoff/vasram.toml slice_read --corner ss -j $(JOBS) \
	    --at trim=$(TRIM_CODES) --at temp=-40,85 --at vdd=1.62 \
	    --out $(BUILD)/trim_sweep/fast > $(BUILD)/trim_sweep/fast.log 2>&1
	signoff sim signoff/vasram.toml slice_read --corner ss -j $(JOBS) \
	    --at trim=$(TRIM_CODES) --at temp=-40,85 --at vdd=1.40 --at t_period=40e-9 \
	    --out $(BUILD)/trim_sweep/lv > $(BUILD)/trim_sweep/lv.log 2>&1
	signoff sim signoff/vasram.toml slice_read --corner tt -j $(JOBS) \
	    --at trim=$(TRIM_CODES) --at temp=27 --at vdd=1.80 \
	    --out $(BUILD)/trim_sweep/tt > $(BUILD)/trim_sweep/tt.log 2>&1
	python3 benches/trim_sweep.py $(BUILD)/trim_sweep.md \
	    $(BUILD)/trim_sweep/fast.log $(BUILD)/trim_sweep/lv.log \
	    $(BUILD)/trim_sweep/tt.log

model: $(COSIM) layout
	signoff sim signoff/vasram.toml model --corner tt

energy: $(COSIM) layout
	tclsh benches/energy.tcl

crossings: $(COSIM) wiring-scale
	tclsh benches/gen_pattern.tcl fast -short
	tclsh benches/gen_pattern.tcl lv -short
	python3 benches/crossings.py --jobs $(JOBS) --benches $(CROSSING_BENCHES) \
	    --crossings $(CROSSINGS) --styles $(BUILD)/wiring_scale --extra-benches "$(subst $(eval) ,$(comma),$(strip $(SHORT_PATTERNS)))"

margin: layout
	tclsh benches/read_margin.tcl -sweep $(JOBS) $(MARGIN_CORNERS)

step-check: $(COSIM) layout
	python3 benches/step_check.py --jobs $(JOBS) --table $(BUILD)/step_check.md

wiring-scale: layout
	$(PYTHON_EXE) layout/wiring_scale.py $(SLICE_GDS) $(BUILD)/wiring_scale

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: $(COSIM) $(SKEW) layout
	tclsh tests/all.tcl
	@status=0; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    signoff run $$config > $(BUILD)/$$(basename $$config .toml).log 2>&1; \
	    tail -n 40 $(BUILD)/$$(basename $$config .toml).log; \
	    verdict=$$(tail -n 1 $(BUILD)/$$(basename $$config .toml).log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) status=1 ;; \
	    esac; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
