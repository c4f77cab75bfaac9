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

The figures below come from one run of `make check` (`signoff run signoff/prakal.toml`) on commit 6ec9a3c, in a clean clone, on 2026-12-19. Lane figures are the transistor lane's, each from 232 simulated bits of which 136 are compared after 32 settling bits, at about 1,550 CPU seconds a corner. Model figures are the model bench's at the same corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors, transistors (bits compared) | 0 (136) | 0 (136) | 0 (136) | 0, at least 127 compared |
| Eye height at the slicer input (mVppd) | 137.0 | 143.9 | 137.5 | 60 at ss |
| Eye width at the slicer input (UI) | 0.937 | 0.942 | 0.942 | 0.45 at ss |
| Timing margin at the model's code (UI) | 0.455 | 0.225 | 0.367 | stretch |
| Energy, interpolator and clock buffers included (pJ/bit) | 0.056 | 0.048 | 0.067 | 0.8 at tt |
| Model eye width against transistors (%) | 1.6 | 0.7 | 2.0 | 20 |
| Interpolator code chosen by the estimator on the model | 8 | 63 | 50 | |
| Model lock from 0.5 UI at 0.4 % offset (words) | 2,038 | 718 | no lock | 4,096 |
| Model PRBS31 errors after lock (bits checked), estimate | 0 (1e6) | 0 (1e6) | not run | 0 (1e6) |
| Slicer resolve time, 20 mV (ps) | | 28.6 at 0 C, 31.2 at 100 C | | 50 at ss |
| Channel loss at 8 GHz (dB) | 8.00 | | | 7.9 to 8.1 |
| Channel pulse against the inverse FFT of S21 (%) | 0.22 | | | 5 |

At ss the timing margin is small because the interpolator's duty cycle puts clkb 62 to 76 ps after clk, so the odd slicer samples up to 13 ps late. The interpolator does not yet pass its own bench at ss (codes lost on 6-code steps), and the doubled-wire lane stops at the interpolator's phase table. These and every other open row are in `signoff/pending`.

![Eye at the slicer input, typical corner](doc/plots/eye_tt.png)

![Channel loss](doc/plots/channel_loss.png)

![Training trace of the model at the typical corner](doc/plots/training_tt.png)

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
