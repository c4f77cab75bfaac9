# Lint and synthesis checks of the lane logic

YOSYS ?= yosys
VERILATOR ?= verilator
SOURCES = $(wildcard *.sv)

.PHONY: all lint synth-check

all: lint synth-check

lint:
	$(VERILATOR) --lint-only -Wall -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM --top-module rx_logic $(SOURCES)

# abc hangs where TMPDIR is long, so it is set to /tmp for the run
synth-check:
	TMPDIR=/tmp $(YOSYS) -q -p "read_slang $(SOURCES); synth -top rx_logic; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  check -assert; stat"
