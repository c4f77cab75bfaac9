# Verilator build of the lane model

VERILATOR ?= verilator
RTL = $(wildcard ../rtl/*.sv)
SOURCES = lane_model.sv $(RTL)

# -march=native is left out on purpose because gcc 12.2 miscompiles under it on some hosts
CFLAGS = -O2 -std=c++17

obj_dir/Vlane_model: $(SOURCES) main.cpp
	$(VERILATOR) --cc --exe --build -j 1 --top-module lane_model \
	  -Wno-fatal -Wno-UNUSEDSIGNAL -Wno-REALCVT \
	  -O3 --x-assign fast --x-initial fast --threads 1 \
	  -CFLAGS "$(CFLAGS)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  $(SOURCES) main.cpp

clean:
	rm -rf obj_dir

.PHONY: clean
