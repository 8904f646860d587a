# ----------------------------------------------------------------------
# Makefile  build, tests and sign-off of the vasram macro
# ----------------------------------------------------------------------

VLNGGEN  := /usr/local/share/ngspice/scripts/vlnggen
BUILD    := build
COSIM    := $(BUILD)/rtl/sequencer_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all cosim layout slice-png patterns test signoff pending clean

all: cosim

# ----------------------------------------------------------------------
# Sequencer co-simulation library
# ----------------------------------------------------------------------
# vlnggen names the library after the first .v file it is given, so the
# SystemVerilog sources are copied under that extension and read with -sv.

cosim: $(COSIM)

$(COSIM): rtl/sequencer.sv rtl/sequencer_cosim.sv
	rm -rf $(BUILD)/rtl
	mkdir -p $(BUILD)/rtl
	cp rtl/sequencer_cosim.sv $(BUILD)/rtl/sequencer_cosim.v
	cp rtl/sequencer.sv $(BUILD)/rtl/sequencer.v
	cd $(BUILD)/rtl && ngspice -b -- $(VLNGGEN) -sv -Wall \
	    --top-module sequencer_cosim sequencer_cosim.v sequencer.v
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
# Main job: both patterns at typical
# ----------------------------------------------------------------------
# --at temp=27 keeps the run at the typical corner's own temperature; the
# access rows would otherwise add their -40 C and 85 C runs.

patterns: $(COSIM)
	signoff sim signoff/vasram.toml pattern_fast pattern_lv --corner tt --at temp=27

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: $(COSIM) layout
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
