# Prakal receive lane

SIGNOFF ?= signoff
CONFIG := signoff/prakal.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
# bench commands call python3, which must be the environment's own
RUN := PATH="$(abspath $(VENV))/bin:$$PATH" TMPDIR=/tmp

.PHONY: all build model rtl test signoff check lane channel plots pi-sweep sj-sweep slicer-offset-codes flow cells clean

all: build

build: model rtl

# Lint and synthesis of the logic, so a latch or an undriven net stops the build
rtl:
	$(MAKE) -C rtl lint synth-check

# Python environment of this clone, from requirements.txt
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

model:
	$(MAKE) -C model

test: build $(VENV)/done
	$(RUN) $(PYTHON) -m pytest -q tests

signoff: build $(VENV)/done
	$(RUN) $(SIGNOFF) run $(CONFIG)

# The whole test: build from source, the measurement tests, then sign-off
check: build test signoff

# One lane corner with its eye plot in build/plots
lane: build $(VENV)/done
	$(RUN) $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1
	$(RUN) $(PYTHON) lane/show.py build/signoff/prakal.sim.lane/spec/lane/$(CORNER)_wscale_1.0 build/plots/eye_$(CORNER).png

# Every step the code stepper can make, on both interpolator copies (about 2.5 CPU hours at tt)
pi-sweep: $(VENV)/done
	$(RUN) $(PYTHON) benches/pi_sweep.py --corner $(CORNER)

# Jitter tolerance against frequency on one corner's model, drawn into doc/plots (the model bench, then
# about 4 CPU minutes of model runs)
SJ_DIR = build/sj_model_$(CORNER)
sj-sweep: build $(VENV)/done
	$(RUN) $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(SJ_DIR)
	$(RUN) $(PYTHON) lane/sj_sweep.py $(SJ_DIR)/spec/model/$(CORNER)/model_params.txt \
	  doc/plots/sj_tolerance_$(CORNER).png --title "model at $(CORNER), commit $$(git rev-parse --short HEAD)"

# The error slicer's offset at thr_dac codes above the row's 32, on the slow corner (about 10 CPU minutes a code)
OFFSET_CODES ?= 48 63
OFFSET_RUN := build/slicer_offset_codes
slicer-offset-codes: $(VENV)/done
	$(RUN) $(SIGNOFF) sim $(CONFIG) slicer_offset --corner ss --out $(OFFSET_RUN)
	for code in $(OFFSET_CODES); do \
		$(RUN) $(PYTHON) benches/slicer_offset.py --run $(OFFSET_RUN)/spec/slicer_offset/ss --code $$code \
			> $(OFFSET_RUN)/code_$$code.txt || exit 1; \
	done

# rx_logic through the kit's ORFS flow into build/flow, then the flow bench's figures from its reports
# (over an hour and a half on rx_logic as it stands, so not yet part of signoff/prakal.toml)
flow: $(VENV)/done
	$(RUN) $(PYTHON) flow/bench.py

# rx_logic's cells by module and in all from the flow's own synthesis, into build/cells (about six minutes)
cells: $(VENV)/done
	$(RUN) $(PYTHON) flow/cells.py

channel: $(VENV)/done
	$(RUN) $(SIGNOFF) sim $(CONFIG) channel --corner tt

# Redraw the committed channel plot in doc/plots
plots: $(VENV)/done
	$(RUN) $(PYTHON) channel/bench.py --plot

clean:
	rm -rf build
	$(MAKE) -C model clean
