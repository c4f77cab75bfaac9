# Prakal

Prakal is the receive half of a 16 Gb/s NRZ lane for the line ports of a switch or retimer chip, on the ASAP7 FinFET kit at 0.70 V. It takes the signal from the pad through termination and a one-stage CTLE to half-rate StrongARM slicers, and makes 16-bit words at 1 GHz. Timing is recovered at baud rate by a MAP estimator, which replaces the usual Mueller-Muller detector and loop filter and drives a CMOS phase interpolator.

It is a pre-layout design on predictive models. Every block of the data path is a hand-written transistor subcircuit, and the logic and the real-number model are SystemVerilog.

```
 bench source 0.45 Vppd, 50 ohm a leg, 15 ps edges
   |
 channel (RLGC ladder, 8 dB at 8 GHz) + pad and ESD, 150 fF a leg
   |
 rx_term (50 ohm a leg to vcm) --> ctle --+--> slicer (even, clk)   --> demux14 --+
                                          +--> slicer (odd, clkb)   --> demux14 --+--> logic (RTL)
                                          +--> slicer_err (even, clk) -> demux14 -+    words at 1 GHz
                                                 ^ thp/thn
                                              thr_dac <--- threshold code ------------ adapt, map_est
 bench I/Q 8 GHz --> pi --> clkbuf --> clk, clkb --> slicers, divider, demuxes
                      ^
                      +--------- interpolator code <------------------------------------ map_est
```

## Results

Figures from the transistor lane are schematic-level ngspice runs with junction areas and estimated wire loads. Figures from the model are estimates with the noise and jitter that it states (1.5 mV rms at the slicer, 0.01 UI rms random jitter, σR = σS = 1e-5). ngspice's devices are silent in transient, so a transistor run proves no error rate beyond the bits it compared.

RESULTS_TABLE

Rows not yet met, and parts of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the lane top rx_lane |
| channel/ | the channel model, its generator and bench |
| benches/ | block testbenches (ngspice decks and scripts) |
| lane/ | the lane and model benches, and the measurements they make |
| model/ | the real-number model in SystemVerilog, run in Verilator |
| rtl/ | the logic (MAP estimator, level adaptation, tables) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement and model tests (pytest) |
| doc/ | design review, failure notes and plots |

## Running

The project needs ngspice 45 with OSDI, Verilator 5, Python 3 with the packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make check` | the whole test: builds the model from source, runs the tests, then `signoff run signoff/prakal.toml` |
| `make lane` | the typical lane alone, with its figures and the eye plot |
| `signoff sim signoff/prakal.toml BENCH --corner tt` | one bench at one corner |

`.ci/run` installs what the project uses and runs `make check`.
