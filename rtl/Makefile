# Lint and synthesis checks of the lane logic

YOSYS ?= yosys
VERILATOR ?= verilator
SOURCES = $(wildcard *.sv)

.PHONY: all lint synth-check

all: lint synth-check

lint:
	$(VERILATOR) --lint-only -Wall -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM --top-module rx_logic $(SOURCES)

# abc hangs where TMPDIR is long, so TMPDIR is /tmp. abc is also left out, because on
# map_est's arithmetic it ran for over 20 minutes here; the check is for elaboration, latches
# and drivers, and the flow maps to cells on its own.
synth-check:
	TMPDIR=/tmp $(YOSYS) -q -p "read_slang $(SOURCES); synth -top rx_logic -noabc; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  check -assert; stat"
