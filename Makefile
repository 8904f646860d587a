# ----------------------------------------------------------------------
# Makefile  build, tests and sign-off of the vasram macro
# ----------------------------------------------------------------------

VLNGGEN  := /usr/local/share/ngspice/scripts/vlnggen
BUILD    := build
COSIM    := $(BUILD)/rtl/sequencer_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all cosim patterns test signoff pending clean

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
# Main job: both patterns at typical
# ----------------------------------------------------------------------
# --at temp=27 keeps the run at the typical corner's own temperature; the
# access rows would otherwise add their -40 C and 85 C runs.

patterns: $(COSIM)
	signoff sim signoff/vasram.toml pattern_fast pattern_lv --corner tt --at temp=27

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: $(COSIM)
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
