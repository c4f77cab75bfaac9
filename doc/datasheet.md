# Prakal receive lane datasheet

Prakal is the receive half of a 16 Gb/s NRZ lane on the ASAP7 FinFET kit at 0.70 V (±5 %, 0 to 100 C). It takes a differential signal from the pad and delivers 16-bit words at 1 GHz in its own recovered clock domain. Timing is recovered at baud rate by a MAP estimator, which drives a CMOS phase interpolator directly and replaces the usual Mueller-Muller detector and loop filter. The lane is a pre-layout design. Every analog block is a hand-written transistor subcircuit, simulated in ngspice with junction areas and estimated wire loads, and the logic is synthesisable SystemVerilog.

## How it works

The signal arrives through the channel model, an RLGC ladder of 8.0 dB at 8 GHz with 150 fF of pad and ESD a leg. `rx_term` terminates each leg in 50 ohm to a common-mode node `vcm`, which a resistor divider holds at 0.69 of vdd (0.48 V at tt) with 4 pF of decoupling. The termination is DC coupled, so the source's common mode must match `vcm`.

The CTLE is one source-degenerated NMOS pair with split tails and resistor loads. The degeneration is mostly a triode NMOS in parallel with a resistor and 70 fF, so its resistance rises where the pair's gm falls and the boost moves less over the corners than with a resistor alone. At the hardest case of the specification's ranges (ff devices at 100 C and 0.665 V) the boost at 8 GHz is 5.20 dB. `bias` mirrors its tails from the 20 µA reference at `iref` plus a share that tracks vdd and the resistor corner, which holds the CTLE output common mode near 0.44 to 0.49 V. The single-bit pulse at the slicer input peaks at 91.5 mV at tt, 87.8 mV at ss and 85.1 mV at ff.

Three StrongARM slicers with NAND set-reset latches sample the CTLE output at half rate. The even slicer fires on `clk` and the odd slicer on `clkb`. The error slicer fires on `clk` with the even slicer and has a second input pair driven by `thr_dac`, two R-2R ladders that set its threshold in 64 steps (2.71 mV a step at the slicer input at tt). A dummy error slicer on `clkb` gives both clocks the same load. The three working slicers each feed a CMOS 1:4 demultiplexer (`demux14`), which hands four 2 Gb/s bits to the logic on every `ck2` edge. `divider` makes `ck4` and `ck2` from `clk` and is shared by the three demultiplexers.

The sampling clocks come from one `pi` cell holding two interpolator cores at one code. Each core selects a quadrant of the bench's four 8 GHz phases, pre-interpolates 45-degree phases, and blends them with 16 units, giving 64 codes over the 125 ps period (1.95 ps a code). The clk core takes the phases in order and the clkb core takes them half a period round, each through its own `clkbuf`. We sample on rising edges only, so the odd instant is set by the match of the two cores and not by a duty cycle. `clkb` follows `clk` by 62.2 to 62.3 ps at every code and corner. The code bus is captured inside the cell in two stages, first on the interpolator's own output and then on a strobe taken from the input phases, so the units only change between blending edges, except at tt on the relabels that swap the even net (16 to (0, 16) and 48 to (2, 16)), where a clk period is lost or stretched (pi_step_longest_period).

`rx_logic` runs on `ck2` alone. `deser2` is the last 2:1 stage, and it makes a word enable that is high in the ck2 cycle ending each word, so every word-rate register loads once a word on ck2. The 1 GHz word clock (`word_clk`, ck2 divided by two) is put out for the user and clocks nothing inside. `stepper` moves the interpolator four times a word, at every ck2 edge, toward the estimator's target. At the mid-word edge it plans the word's four bus states by chained moves and registers them decoded, so the bus leaves its registers through one XOR gate. A bus state is a quadrant label and a weight of 0 to 16, and a boundary code has two labels (48 is (3, 0) and also (2, 16)). A move takes up to 6 codes and either changes the label at a boundary or moves units. A boundary reached going up takes the label of the quadrant above in the same move, and one reached going down keeps its label and is relabelled alone at the next edge, so the stepper follows up to 21.3 codes a word going up and 16 going down, and the estimator's slope is bounded at 21 and −16 codes a word. `adapt` sets the error slicer's target level by sign-sign LMS on even samples decided +1, which converges to the main cursor. In tracking it also spends two words in every 32 at the levels h0 + h1 and h0 + h−1. For timing we only use the two informative patterns, (−1, +1, +1) and (+1, +1, −1), about two samples a word. `map_est` folds them in and updates its estimate of phase and slope once a word with a covariance carried in a small floating-point format. Its gains come from `gamma_table`, which builds them from the adapted cursors and two registers (SLOPE_FACTOR and MAIN_SLOPE) that the bring-up software loads from the measured pulse. The estimator locks where the first pre- and post-cursor are equal.

## Ports

### rx_lane

The analog top, as the lane bench connects it. The bench drives every logic input through 1 kohm and loads every output with one small inverter.

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| padp, padn | in | 1 each | analog | line input from the channel and pad, 50 ohm a leg to vcm |
| iref | in | 1 | DC | 20 µA reference current into the CTLE bias |
| ck0, ck90, ck180, ck270 | in | 1 each | 8 GHz | quadrature clocks, rail to rail through 100 ohm, 15 ps edges |
| pq0, pq1 | in | 2 | ck2 | interpolator quadrant, from rx_logic pi_q |
| pw0 to pw15 | in | 16 | ck2 | interpolator thermometer weight, from rx_logic pi_w |
| tc0 to tc5 | in | 6 | ck2 | thr_dac code, from rx_logic thr_code |
| rstb | in | 1 | async | active-low reset of the divider and of the interpolator's capture stage choice |
| ev0 to ev3 | out | 4 | ck2 | even samples, launched on the rising ck2 edge, bit 0 first |
| od0 to od3 | out | 4 | ck2 | odd samples, od k just before ev k |
| er0 to er3 | out | 4 | ck2 | error slicer decisions at the even samples |
| ck2 | out | 1 | 2 GHz | divided sampling clock for the logic |
| vdd, vss | supply | 1 each | | 0.70 V supply and ground |

While `rstb` is low the logic must hold code 0. The interpolator then picks which of its capture stages holds the code, and keeps that choice after `rstb` rises.

### rx_logic

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| ck2 | in | 1 | clock | 2 GHz clock from the lane |
| rst_n | in | 1 | async | active-low reset, asserted at once and released on ck2 |
| ev, od, er | in | 4 each | ck2 | the three demultiplexed slicer streams |
| idle_req | in | 1 | async | idle request, synchronised to ck2 and taken once a word |
| pi_q | out | 2 | ck2 | interpolator quadrant |
| pi_w | out | 16 | ck2 | interpolator thermometer weight |
| thr_code | out | 6 | ck2 | thr_dac code, changed on ck2 edges at word boundaries |
| word_clk | out | 1 | clock | 1 GHz word clock, ck2 divided by two; the word outputs change at its rising edge |
| word | out | 16 | word_clk | received word (or the pattern generator in pattern mode), bit 0 first, with bit 2i an even sample and bit 2i+1 the odd sample after it |
| locked | out | 1 | word_clk | high while the sequencer is in tracking |
| flag_no_transitions | out | 1 | word_clk | a stream has had no transition for 256 words, or the target level is zero |
| flag_level_rail | out | 1 | word_clk | the target level has reached either end of thr_dac |
| flag_no_lock | out | 1 | word_clk | no lock within 4,096 words of timing acquisition or of a wake |
| reg_write | in | 1 | ck2 | register write strobe |
| reg_addr | in | 8 | ck2 | register address |
| reg_wdata | in | 16 | ck2 | write data |
| reg_rdata | out | 16 | ck2 | read data, one ck2 period after the address |

## Registers

Every register is on `ck2` and is reset by `rst_n`. RW fields read back as written, RO fields report state, and W1C bits clear where a one is written.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | 0 | RW | idle_mode, requests idle as idle_req does |
| | | 1 | 0 | RW | force_mode, holds the code at force_code with the loop open |
| | | 3:2 | 0 | RW | check_mode: 0 off, 1 PRBS7, 2 PRBS31 |
| | | 4 | 0 | RW | pattern_mode, word carries the pattern generator |
| | | 5 | 0 | RW | pattern_long, PRBS31 rather than PRBS7 from the generator |
| | | 6 | 0 | W | restart, sends the sequencer back to clock settling (reads 0) |
| 0x01 | CODES | 5:0 | 0 | RW | start_code, the code held before the estimator starts |
| | | 13:8 | 0 | RW | force_code |
| 0x02 | SIGMA_E | 11:0 | 384 | RW | σ, the noise that each error-slicer sign is read against, in DAC steps, Q4.8 (384 is 1.5 steps, at least 0.25 is used) |
| 0x03 | SLOPE_FACTOR | 9:0 | 256 | RW | scale of the cursor slopes in the γ table, Q2.8 |
| 0x04 | STATUS | 2:0 | 0 | RO | sequencer state (see Operating modes) |
| | | 3 | | RO | estimator lock detector |
| | | 4 | | RO | acquisition gear running |
| | | 5 | | RO | PRBS checker synchronised |
| | | 6 | | RO | target level settled |
| | | 10:8 | | RO | live flags: no transitions, level at rail, no lock |
| 0x05 | FLAGS | 2:0 | 0 | W1C | sticky copies of the three flags, same order |
| 0x06 | LEVELS | 5:0 | | RO | target level h0 as a thr_dac code |
| | | 13:8 | | RO | thr_code now on the bus |
| 0x07 | CURSORS | 5:0 | | RO | level h0 + h1 |
| | | 13:8 | | RO | level h0 + h−1 |
| 0x08 | PRBS_ERRORS | 15:0 | 0 | RO, write clears | bit errors since the checker synchronised, saturating |
| 0x09 | CODE | 5:0 | | RO | interpolator code on the bus |
| 0x0a | P11 | 15:0 | | RO | phase variance, codes² |
| 0x0b | P22 | 15:0 | | RO | slope variance, (codes/word)² |
| 0x0c | P12 | 15:0 | | RO | covariance |
| 0x0d | SLOPE | 15:0 | | RO | estimated slope μ̂, Q8.8 codes a word |
| 0x0e | MAIN_SLOPE | 11:0 | 0 | RW | slope of the main cursor, signed Q4.8 DAC steps a code (reads sign-extended) |
| 0x0f | FILTER_DEPTH | 1:0 | 0 | RW | earlier decisions that must be +1 for a sample to move the target level: none, d[n−2], or d[n−2] and d[n−3]; leave at 0, because the estimator predicts h2 and h3 from the decisions itself |
| 0x40 to 0x7f | CODE_PHASE | 12:0 | k × 64 | RW | measured phase of code k in 1/64 code, entry 0 fixed at zero; kept as its difference from k in 1/16 code within −4 to +3.94 codes, so it reads back rounded to 1/16 code |

P11, P12 and P22 use the estimator's float format, 6 exponent bits over a 10-bit mantissa, with value m × 2^(e − 41). The reset value of a field that reports state is left blank.

After reset the bring-up software loads SIGMA_E, SLOPE_FACTOR, MAIN_SLOPE and the 63 CODE_PHASE entries. They come from block measurements at the lane's own corner, namely the pulse at the slicer input, the threshold step of thr_dac and the held phase of every interpolator code. The model bench loads them the same way and then writes CONTROL with check_mode = 2. The reset values (a linear phase table, a slope factor of 1 and no main-cursor slope) are not fitted to any corner.

## Operating modes

The sequencer moves through the states below. STATUS bits 2:0 show the state.

| State | Value | What happens | What a user sees |
|---|---|---|---|
| RESET | 0 | one word after reset | locked low, flags low |
| SETTLE | 1 | waits 16 words for the divider and demultiplexers, then for a transition in both the even and odd streams | code at start_code, and flag_no_transitions after 256 quiet words |
| LEVEL | 2 | adapt acquires the target level with the estimator held, 64 to 512 words | LEVELS moves and STATUS bit 6 rises when settled, or flag_level_rail rises if the level reaches code 0 or 63 |
| TIMING | 3 | the estimator starts from P = diag(T²/4, 1e-4) in its acquisition gear and the stepper follows it | CODE starts to move and P11 falls from 256 codes². flag_no_lock rises after 4,096 words without lock, and acquisition goes on |
| TRACK | 4 | entered when the estimator reports lock (good error signs and a clean eye count) with the target level at 8 codes or more, and the cursor windows run | locked high, flag_no_lock cleared |
| IDLE | 5 | P is frozen and the idle words counted, the phase runs on at μ̂ | locked low, the PRBS checker pauses |
| WAKE | 6 | P has been carried a word at a time over the idle (P11 stops at T²/4 with P12 cleared), and P22 takes the walk summed in fixed point and 1 (code a word)² more, then a 128-word acquisition gear in which a word moves μ̂ by at most 1/8 code a word, as in the lock gear | locked returns after at least 32 words |

Bring-up is reset, the register load, then SETTLE, LEVEL and TIMING. In the training trace below (tt, seed 1) the estimator starts at word 84, the phase error falls inside a few codes by about word 250, and P11 settles near 2 codes² from about word 650. The model's own lock criterion, the phase within 0.1 UI (3.2 codes) for 256 words, is met at word 1,938 on that seed. On the worst of 16 seeds it takes 11,821 words from the start, because the tracking error of about 2 codes rms rarely stays inside the band that long (see Results).

In tracking the code moves every ck2 edge. With the specification's 0.4 % frequency offset it wraps through all 64 codes about every 31 words. At tt the lane makes bit errors each time the code crosses 16 or 48 going down. The lock detector watches the slope-signed error signs and the eye count, and when lock is lost the sequencer goes back to TIMING and the estimator reopens P and restarts its gear.

Idle is entered by idle_req or CONTROL bit 0 from TIMING, TRACK or WAKE. It keeps τ̂, μ̂, the covariance and the target levels, and the interpolator keeps advancing at μ̂. Nothing in the lane powers down, because no analog block has an enable. On release the sequencer goes to WAKE, unless the idle lasted 65,535 words or more, in which case it starts a fresh acquisition in TIMING. A wake that finds no lock within 4,096 words raises flag_no_lock and returns to TIMING.

The three flags are live on the ports and STATUS, and sticky in FLAGS until written with ones. flag_no_transitions also covers a dead input, which reads as a steady pattern from the slicers' offsets and drives the target level to zero. flag_level_rail is the calibration failure. It means the error slicer cannot reach the main cursor, for example with a signal far above the specified swing. The logic bench raises each flag in its own cases (a dead input with and without noise, an input four times too large, and 6 % and 10 % frequency offsets).

## Results

Every figure below comes from one `.ci/run` on commit bc6b47f, a clean clone with an empty HOME that ran `make check` and then `signoff run signoff/prakal.toml` (77 minutes on 8 cores), which ended SIGNOFF OPEN with the three planted faults caught, unless another run is named. That run has the probit estimator and the wake gear's slope step limit. The plots and the energy split were drawn from the earlier .ci/run on commit 023cd63, which had the first estimator and the model's code latency at three clk periods.

Transistor figures are schematic-level ngspice runs, as no block is drawn or extracted. Each lane run simulates 169 bits and compares 128 PRBS7 bits after 16 settling bits, at the interpolator and threshold codes that rx_logic found on the model of the same corner. ngspice's devices are silent in transient, so a transistor run proves no error rate beyond the bits it compared. Model figures are estimates with the noise and jitter that the model applies (1.5 mV rms at the slicer, 0.01 UI rms random jitter, σR = σS = 1e-5), each the worst of 16 seeds of 1e6 PRBS31 bits, or of 4 seeds of 32 wakes, at the 0.4 % frequency offset.

The corners are tt (0.70 V, 25 C), ss (0.665 V, 100 C, R and C +15 %) and ff (0.735 V, 0 C, R and C −15 %). The column "ss 2w" is ss with every estimated wire load doubled. A state of "met" means the row passes at every corner it is judged at, "missed" means it fails at one corner or more, "pending" means it has no figure yet, and "stretch" means it is printed and gates nothing. Missed and pending rows stand in the pending list (`signoff/pending`).

### Locked rows

| Row | Source (bench) | Limit | tt | ss | ss 2w | ff | State |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, typical | schematic (lane) | 0 | 0 | | | | met with the code held still, failing at tt while the code moves (pi_step_longest_period) |
| PRBS7 errors, every corner | schematic (lane) | 0 | 0 | 0 | 0 | 0 | met with the code held still, failing at tt while the code moves (pi_step_longest_period) |
| PRBS7 bits compared | schematic (lane) | at least 127 | 128 | 128 | 128 | 128 | met |
| Eye height at the slicer input (mVppd) | schematic (lane) | at least 60 at ss | 136.7 | 126.3 | 126.5 | 134.9 | met |
| Eye width at the slicer input (UI) | schematic (lane) | at least 0.45 at ss | 0.930 | 0.898 | 0.898 | 0.956 | met |
| Timing margin at the chosen code, worse of clk and clkb (UI) | schematic (lane) | none | 0.457 | 0.392 | 0.379 | 0.437 | stretch |
| Energy with interpolator and clock buffers, logic excluded (pJ/bit) | schematic (lane) | at most 0.8 at tt | 0.105 | 0.088 | 0.095 | 0.124 | met |
| Model eye width against transistors (%) | model and schematic (lane) | at most 20 | 0.23 | 1.15 | | 0.00 | met |
| Interpolator INL held still, worse copy (degrees) | schematic (pi) | at most 15 at ss | | 0.52 at 100 C, 3.74 at 0 C | 1.03 | | met |
| Interpolator codes that fail to advance | schematic (pi) | 0 at ss | | 0 at 0 C and 100 C | 0 | | met |
| Interpolator codes measured | schematic (pi) | at least 64 | | 64 | | | met |
| Slowest slicer, clk at 50 % to the rising output (q or qb) at 90 %, 20 mV (ps) | schematic (slicer) | at most 50 at ss | | 30.5 at 0 C, 33.2 at 100 C | | | met |
| Untrimmed slicer offset sigma (mV) | schematic (slicer_offset) | at most 6 at ss | | 5.30 | | | met |
| Mismatch seeds behind the sigma | schematic (slicer_offset) | at least 40 | | 40 | | | met |
| CTLE boost at 8 GHz, ff devices at 100 C and 0.665 V (dB) | schematic (ctle) | 5 to 7 | | | | 5.20 | met |
| Lock from 0.5 UI at 0.4 % offset (words) | model | at most 4,096 | 1,923 | 1,093 | | 1,838 | met |
| PRBS31 errors after lock | model | 0 | 0 | 0 | | 0 | met |
| PRBS31 bits checked after lock | model | at least 1e6 | 1e6 | 1e6 | | 1e6 | met |
| Words with errors after 1 µs idle (words) | model | at most 64 | 25 | 37 | | 34 | missed on 1 of 768 wakes at tt and 2 at ff over seeds 1 to 24 (map_est_wake_walk), met on CI's 4 seeds |
| Sinusoidal jitter tolerated at 40 MHz (UIpp) | model | at least 0.1 | 0.300 | 0.175 | | 0.275 | stretch, met |
| Self-checking logic bench failures (checks) | RTL (logic) | 0 | 0 | | | | met |
| Logic bench cases run | RTL (logic) | at least 3 | 10 | | | | met |
| Logic bench cases where calibration can't succeed | RTL (logic) | at least 1 | 5 | | | | met |
| Unknown outputs after reset in Icarus | RTL (reset) | 0 | 0 | | | | met |
| Output bits checked by the reset test | RTL (reset) | at least 1 | 1,464,000 | | | | met |
| Routing violations after the stock flow | flow | 0 | not routed yet (doc/flow.md) | | | | pending |
| Worst setup slack, slow corner, 5 % derate (ns) | flow | at least 0 | −17.58 after the clock tree, not routed | | | | pending |
| Worst hold slack, fast corner, 5 % derate (ns) | flow | at least 0 | −0.649 in the hold repair after the clock tree, not routed | | | | pending |
| Derate on cells and nets, early and late (%) | flow | at least 5 | 5 in the constraints, not read back from a final report | | | | pending |
| Channel loss at 8 GHz (dB) | channel model | 7.9 to 8.1 | 8.00 | | | | met |
| Channel pulse against the inverse FFT of S21 (%) | channel model | at most 5 | 0.22 | | | | met |

In the slicer row, q's fall after a zero decision is one gate later and is not in this figure.

The lock row is met at every corner since the estimator scores each error-slicer sign by its probit likelihood with the level predicted from the decisions. The worst seeds take 1,923 words at tt (seed 8), 1,093 at ss (seed 14) and 1,838 at ff (seed 16), and the same runs give no PRBS31 error at any corner. The tracking error on the worst seed is 1.45, 1.16 and 1.55 codes rms.

The flow rows printed no figure, because the flow is not yet a bench of the sign-off configuration. Their entries are from the stages of `make flow` that ran (doc/flow.md). The jitter tolerance is the worst of 16 seeds with 400,000 bits checked at each amplitude (doc/jitter_tolerance.md).

### Other figures of the same run

These are printed by the benches but are not locked rows.

| Figure | Source (bench) | tt | ss | ss 2w | ff |
|---|---|---|---|---|---|
| Interpolator code found by rx_logic | model (lane) | 61 | 12 | 7 | 39 |
| thr_dac code found by rx_logic | model (lane) | 33 | 16 | 16 | 29 |
| γ table against the measured slope, worst pattern (%) | model and schematic (lane) | 0.54 | 3.84 | 3.80 | 10.44 |
| Tracking error, worst of 16 seeds (codes rms) | model | 1.45 | 1.16 | | 1.55 |
| Adapted h2 to h7 against the pulse, worst of 16 seeds (% of the largest cursor, pending at 25) | model | 29.0 | 26.9 | | 38.0 |
| Interpolator INL held still, worse copy, with the lane's loads (degrees) | schematic (lane) | 6.90 | 0.53 | 0.97 | 10.14 |
| clk to clkb spacing over the 64 codes (ps) | schematic (lane) | 62.24 to 62.30 | 62.21 to 62.26 | 62.21 to 62.25 | 62.29 to 62.34 |
| Sampling instant after ck0 at code 0, clk (ps) | schematic (lane) | 126.3 | 41.2 | 51.8 | 97.3 |
| thr_dac step at the slicer input (mV) | schematic (lane) | 2.71 | 2.65 | 2.65 | 2.87 |
| Eye width needed by the timing budget (UI) | model and schematic (lane) | 0.710 | 0.525 | 0.526 | 0.791 |
| Slicer, clk at 50 % to the rising output (q or qb) at 90 %, 5 mV (ps) | schematic (slicer) | | 33.7 at 0 C, 36.4 at 100 C | | |

The timing budget is met at every corner. At ff it needs 0.791 UI against the 0.956 UI that the transistor lane gives, with the sawtooth taken at the largest slope of the worst seed's run (11.1 codes a word). The held-still INL at tt and ff is above the 6 degrees that the budget was planned with, though within the 15 degrees of the slow row. The INL is in the pending list, and the document "Timing budget" gives each corner's rows.

### Doubled wire loads

No analog block is drawn, so we also run the lane and the interpolator at ss with every estimated wire load doubled (wscale = 2). All are schematic figures from the same run (lane bench at ss and at ss with wscale = 2, pi bench at ss 100 C and at ss with wscale = 2). The document "Doubled wire loads" explains how each figure moves.

| Bench | Figure | wscale = 1 | wscale = 2 | Difference |
|---|---|---|---|---|
| lane | PRBS7 errors (bits compared) | 0 (128) | 0 (128) | 0 |
| lane | Eye height (mVppd) | 126.3 | 126.5 | +0.2 |
| lane | Eye width (UI) | 0.898 | 0.898 | 0.000 |
| lane | Timing margin, clk (UI) | 0.404 | 0.404 | 0.000 |
| lane | Timing margin, clkb (UI) | 0.392 | 0.379 | −0.013 |
| lane | Eye width needed by the timing budget (UI) | 0.525 | 0.526 | +0.001 |
| lane | Interpolator code found by rx_logic | 12 | 7 | −5 |
| lane | Energy (pJ/bit) | 0.0884 | 0.0951 | +0.0067 |
| pi | INL, worse copy (deg) | 0.52 | 1.03 | +0.51 |
| pi | Codes that fail to advance | 0 | 0 | 0 |
| pi | Codes held still, each copy | 64 | 64 | 0 |
| pi | Duty, clk and clkb (%) | 50.43, 50.39 | 51.07, 51.09 | +0.65, +0.70 |
| pi | clk to clkb spacing error (ps) | 0.285 | 0.280 | −0.005 |
| pi | Shortest pulse over the step run (ps) | 46.77 | 50.35 | +3.58 |
| pi | Settling after a step, worse copy (periods) | 3 | 2 | −1 |

### Energy by block

The lane bench measures only the total, the charge drawn from its single vdd source over the compared bits. `vdd` feeds every block of rx_lane, the bench's 20 µA reference and the small inverters that stand in for the logic's inputs. The charge that the bench's four clock sources put into the interpolator inputs is not counted.

The share of the blocks that draw static current was worked out afterwards from the operating point that the same lane run logs before its transient (`lane_start.log`, the analog blocks with both clocks held low), by Ohm's law on the logged node voltages and the netlist of the run. That is `python3 doc/energy_breakdown.py build/signoff/prakal/spec/lane/{tt,ss,ff,ss_wscale_2}` on commit 1be6692, run on this CI run's folders. These blocks draw very nearly the same current in the transient, because their tails, dividers and the thr_dac code don't change with the data. The rest is the lane total less their sum. It holds the interpolator, the clock buffers, the slicers, the divider, the demultiplexers and the logic input loads, which were not separated, because no run measures them apart.

| Block | tt | ss | ss 2w | ff |
|---|---|---|---|---|
| rx_term (vcm divider) | 0.0015 | 0.0011 | 0.0011 | 0.0019 |
| bias | 0.0026 | 0.0020 | 0.0020 | 0.0035 |
| reference current into bias | 0.0009 | 0.0008 | 0.0008 | 0.0009 |
| ctle | 0.0099 | 0.0079 | 0.0079 | 0.0128 |
| thr_dac | 0.0013 | 0.0010 | 0.0010 | 0.0017 |
| clocked blocks and logic input loads (rest) | 0.0886 | 0.0755 | 0.0820 | 0.1015 |
| lane total, measured (pJ/bit) | 0.1047 | 0.0884 | 0.0948 | 0.1224 |

At tt the lane draws 1.68 mW. The clocked blocks take 85 % of it, and the CTLE is the largest static share at 0.16 mW.

## Plots

![Channel loss and pulse response](plots/channel_loss.png)

Channel insertion loss and pulse response at tt, from `make plots` (`channel/bench.py --plot`) on commit 54c6ae8. The channel model has not changed since, and the .ci/run on commit 8eaa306 measured the same 8.00 dB at 8 GHz.

![Eye at the slicer input at ss](plots/eye_ss.png)

Eye at the slicer input at ss, 128 bits of the lane bench on the schematic, drawn by `python3 lane/show.py build/signoff/prakal/spec/lane/ss` from the .ci/run on commit 8eaa306. The red lines are the clk and clkb sampling instants.

![Eye opening against sampling instant at ss](plots/margin_ss.png)

Margin scan at ss. For each sampling instant across the UI it gives the vertical opening over the 128 compared bits, each bit keeping the side of zero it has at the eye centre. It is taken from the noiseless slicer-input waveform that the transistor lane logged at ss, so it is a schematic figure with no noise or jitter and no error rate. Drawn by `python3 doc/plots/make_plots.py margin build/signoff/prakal/spec/lane/ss doc/plots/margin_ss.png` from the .ci/run on commit 8eaa306 (commit 1be6692's script). The opening is 127.6 mVppd at the centre, and it stays above 60 mVppd from −0.33 to +0.36 UI around it.

![Training trace at tt](plots/training_tt.png)

Training trace of the model through rx_logic at tt, seed 1, with the tt parameters that the .ci/run on commit 8eaa306 wrote (`spec/model/tt/model_params.txt`). Drawn by `python3 doc/plots/make_plots.py training build/signoff/prakal/spec/model/tt/model_params.txt doc/plots/training_tt.png`, which runs `model/obj_dir/Vlane_model +mode=track +seed=1` and `model/plot_training.py`, on the model of commit 8eaa306. That seed's log in the CI run gives 1,854 lock words, no PRBS31 error and 1.97 codes rms. The dotted lines are the model's 0.1 UI lock band.

## What was not run

- No block is drawn, so there is no layout, no extraction, no DRC or LVS, and every transistor figure is schematic. The doubled wire loads at ss stand in for layout.
- No silicon exists, and no figure is measured.
- No long transistor run was made. Each lane corner compares 128 bits, and the transistor lane proves no error rate.
- Error counts and wake figures from the model are estimates with the noise and jitter that it assumes (1.5 mV and 0.01 UI rms).
- The stock OpenROAD flow has not run through routing on the logic. It reached the hold repair after the clock tree (`make flow`, flow files of commits 4cebbb7 and 2c3b837) and was stopped there, so the flow rows carry stage figures only, and the layout fault was not tried (doc/flow.md).
- The full sweep of the 648 code steps (`make pi-sweep`) has not been run on the present interpolator cell. CI runs one chained step run of 24 steps a corner.
- The energy of the clocked blocks was not separated by block, and the bench clocks' own share was not measured.
