# Prakal receive lane

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/prakal.toml
CORNER ?= tt

.PHONY: all build model test signoff check lane channel plots pi-sweep clean

all: build

build: model

model:
	$(MAKE) -C model

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# The whole test: build from source, the measurement tests, then sign-off
check: build test signoff

lane: build
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1
	$(PYTHON) lane/show.py build/signoff/prakal.sim.lane/spec/lane/$(CORNER)_wscale_1.0

# Every step the code stepper can make, on both interpolator copies (about 2.5 CPU hours at tt)
pi-sweep:
	$(PYTHON) benches/pi_sweep.py --corner $(CORNER)

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

plots:
	$(PYTHON) channel/bench.py --plot

clean:
	rm -rf build
	$(MAKE) -C model clean
