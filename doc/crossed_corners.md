# Crossed corners

The locked corners move the devices, supply, temperature and passives together: tt (0.70 V, 25 C, R and C nominal), ss (0.665 V, 100 C, rscale = cscale = 1.15) and ff (0.735 V, 0 C, rscale = cscale = 0.85). The specification's ranges (supply 0.70 V ±5 %, 0 to 100 C, R and C ±15 %) also allow combinations that none of them covers. Before the corners count as closed, the shortest bench of every block that is not being redesigned was run once at four crossings, outside CI.

| Crossing | Devices | Supply | Temperature | rscale, cscale |
|---|---|---|---|---|
| ss cold | ss | 0.665 V | 0 C | 1.15 |
| ff hot, low supply | ff | 0.665 V | 100 C | 0.85 |
| ss, low R and C | ss | 0.665 V | 100 C | 0.85 |
| ff, high R and C | ff | 0.735 V | 0 C | 1.15 |

The last two keep their corner's own supply and temperature. Their ctle runs were repeated at the other end of the temperature range, and the slicer bench runs both ends anyway, because its locked row sets 0 C and 100 C.

## How the runs were made

Supply, temperature and the slicer deck's rscale and cscale are set with `--at` on the project's configuration. The ctle deck uses no {rscale} of its own (the resistors are all inside the cells), so signoff refuses `--at rscale=...` for it. Its two R and C crossings were run from a scratch configuration under build/, which is not committed. It holds the same [[cell]] entries and ctle bench as signoff/prakal.toml, no rows, and these two corners:

| Corner | process | vdd | temp | rscale | cscale | wscale |
|---|---|---|---|---|---|---|
| ss_rc_low | ss | 0.665 | 100 | 0.85 | 0.85 | 1.0 |
| ff_rc_high | ff | 0.735 | 0 | 1.15 | 1.15 | 1.0 |

The ctle bench's row (below) carries its own temperature and supply, and `signoff sim` applies them to whichever corner `--corner` names, so the ctle commands give both explicitly. Every run used one core. All figures are from the schematics.

## What each block is held to

The budgets are those of the plan's block table, with the tails' saturation margin added beside the input pair's. The plan asks for "about 6 dB" of CTLE peaking at 8 GHz, which we read as 5 to 7 dB of boost at 8 GHz over the DC gain.

| Block | Bench | Figure | Held when |
|---|---|---|---|
| ctle | ctle | supply_ma (CTLE, bias and the 20 uA reference) | under 3 mA |
| ctle | ctle | boost_8ghz_db | 5 to 7 dB |
| ctle | ctle | pair_margin_mv, input pair drain-source voltage over vdssat | above 0 |
| ctle | ctle | tail_margin_mv, the same for the tails | above 0 |
| rx_term | ctle | divider_ua | under 50 uA |
| slicer, slicer_err | slicer | resolve_ps, 20 mV input | at most 50 ps |
| slicer, slicer_err | slicer | resolve_5mv_ps, 5 mV input | at most 40 ps |
| slicer_err, thr_dac | slicer | thr_mv_code0 and thr_mv_code63 | code 0 within a step of 0 mV, code 63 at least 125 mV (250 mVppd) |
| thr_dac | slicer | thr_mv_code0, 32 and 63 | rising with the code |

The termination is 50 ohm times rscale a leg, so it stays within ±15 % at every crossing by construction, and the bias takes the 20 uA that the bench supplies.

## CTLE, termination and bias

The CTLE missed its boost at three of the four crossings, and its tails had 1 mV of margin with slow devices and low resistors. Both were mended (see "CTLE: boost followed the resistor corner against the devices" and "CTLE: tails at the edge of saturation with slow devices and low resistors" in the failure notes). The degeneration is now mostly a triode NMOS, and the termination's common mode sits at 0.69 of vdd. The table gives the ctle deck after the mend, with the lane's own slicer load (the two data slicers, the error slicer and the dummy error slicer on clkb, with thr_dac at code 33), from commit 950e6a0. The deck first loaded the CTLE with three data slicers, which gave 0.11 to 0.35 dB more boost (see "CTLE: bench load was three data slicers" in the failure notes).

| Condition | Command | boost_8ghz_db | peaking_db at peak_ghz | dc_gain_db | supply_ma | outcm_v | pair_margin_mv | tail_margin_mv | divider_ua | Held |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/prakal.toml ctle --corner tt --at temp=25 --at vdd=0.70` | 5.53 | 5.53 at 8.5 | -6.88 | 0.306 | 0.459 | 143 | 85 | 33.3 | yes |
| ss | `signoff sim signoff/prakal.toml ctle --corner ss --at temp=100 --at vdd=0.665` | 5.47 | 5.48 at 6.9 | -8.12 | 0.257 | 0.433 | 123 | 48 | 27.5 | yes |
| ff | `signoff sim signoff/prakal.toml ctle --corner ff --at temp=0 --at vdd=0.735` | 5.24 | 5.35 at 10.3 | -6.31 | 0.375 | 0.482 | 146 | 117 | 41.2 | yes |
| ss cold | `signoff sim signoff/prakal.toml ctle --corner ss --at temp=0 --at vdd=0.665` | 5.60 | 5.61 at 7.3 | -6.88 | 0.247 | 0.442 | 166 | 54 | 27.5 | yes |
| ff hot, low supply | `signoff sim signoff/prakal.toml ctle --corner ff --at temp=100 --at vdd=0.665` | 5.20 | 5.26 at 9.6 | -7.96 | 0.344 | 0.433 | 106 | 76 | 37.3 | yes |
| ss, low R and C | `signoff sim build/crossed.toml ctle --corner ss_rc_low` | 5.16 | 5.20 at 9.8 | -9.76 | 0.304 | 0.464 | 159 | 27 | 37.3 | yes |
| the same at 0 C | `signoff sim build/crossed.toml ctle --corner ss_rc_low --at temp=0` | 5.30 | 5.37 at 10.3 | -8.65 | 0.295 | 0.470 | 199 | 35 | 37.3 | yes |
| ff, high R and C | `signoff sim build/crossed.toml ctle --corner ff_rc_high` | 5.32 | 5.33 at 7.3 | -4.49 | 0.307 | 0.454 | 113 | 136 | 30.4 | yes |
| the same at 100 C | `signoff sim build/crossed.toml ctle --corner ff_rc_high --at temp=100` | 5.26 | 5.28 at 7.1 | -6.11 | 0.320 | 0.440 | 63 | 130 | 30.4 | yes |
| the same at 100 C and 0.665 V | `signoff sim build/crossed.toml ctle --corner ff_rc_high --at temp=100 --at vdd=0.665` | 5.26 | 5.28 at 6.9 | -6.37 | 0.285 | 0.404 | 70 | 95 | 27.5 | yes |

Before the mend, the same commands on the previous circuits gave these figures.

| Condition | boost_8ghz_db | dc_gain_db | tail_margin_mv |
|---|---|---|---|
| tt | 5.77 | -7.02 | 56 |
| ss | 5.11 | -7.64 | 21 |
| ff | 5.73 | -6.75 | 85 |
| ss cold | 5.73 | -6.93 | 26 |
| ff hot, low supply | 4.89 | -7.60 | 48 |
| ss, low R and C | 3.85 | -8.61 | 1 |
| ff, high R and C | 7.27 | -6.04 | 104 |

The row ctle_boost_fast_hot in signoff/prakal.toml now holds the boost at 5 to 7 dB with fast devices at 100 C and 0.665 V. The two R and C crossings can't be rows while the ctle deck has no {rscale} of its own, so they are kept in this document and the scratch configuration above.

The DC gain still moves with the resistor corner, because the gain at high frequency is the pair's gm times the load resistor. The main cursor at the slicer input is therefore 60 mV with slow devices and low resistors and 122 mV with fast devices and high resistors, against 84 to 91 mV at tt, ss and ff. These cursors come from the lane script's pulse response through the channel, run by hand at each condition from the scratch configuration. Both ends lie within the error slicer's threshold range below.

## Slicers and threshold DAC

circuits/slicer.sp, slicer_err.sp and thr_dac.sp were not changed. The slicer deck runs each condition at 0 C and 100 C, because its locked row sets both. At ss its 0 C run is the ss cold crossing, so that crossing is already part of CI.

| Condition | Command | Temperature | resolve_ps | resolve_5mv_ps | thr_mv_code0 | thr_mv_code32 | thr_mv_code63 | Held |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/prakal.toml slicer --corner tt` | 0 C | 22.5 | 25.1 | -1 | 89 | 179.5 | yes |
| | | 100 C | 24.6 | 27.5 | -1 | 87 | 173.5 | yes |
| ss | `signoff sim signoff/prakal.toml slicer --corner ss` | 0 C | 28.6 | 32.0 | -1 | 83 | 167.5 | yes |
| | | 100 C | 31.2 | 34.9 | -3 | 79 | 155.5 | yes |
| ff | `signoff sim signoff/prakal.toml slicer --corner ff` | 0 C | 18.0 | 20.1 | -1 | 93 | 185.5 | yes |
| | | 100 C | 19.8 | 22.1 | -3 | 89 | 179.5 | yes |
| ss cold | `signoff sim signoff/prakal.toml slicer --corner ss --at temp=0` | 0 C | 28.6 | 32.0 | -1 | 83 | 167.5 | yes |
| ff hot, low supply | `signoff sim signoff/prakal.toml slicer --corner ff --at temp=100 --at vdd=0.665` | 100 C | 21.6 | 24.3 | -1 | 81 | 161.5 | yes |
| ss, low R and C | `signoff sim signoff/prakal.toml slicer --corner ss --at rscale=0.85 --at cscale=0.85` | 0 C | 28.1 | 31.4 | -1 | 81 | 158.5 | yes |
| | | 100 C | 30.6 | 34.3 | -3 | 77 | 152.5 | yes |
| ff, high R and C | `signoff sim signoff/prakal.toml slicer --corner ff --at rscale=1.15 --at cscale=1.15` | 0 C | 18.3 | 20.4 | -1 | 99 | 203.5 | yes |
| | | 100 C | 20.1 | 22.5 | -3 | 93 | 191.5 | yes |

The slowest decision at any crossing is 30.6 ps for 20 mV and 34.3 ps for 5 mV, with slow devices and low resistors at 100 C. The threshold at code 0 is -1 to -3 mV, within one step of zero, and code 63 reaches 152.5 to 203.5 mV, so the span covers 250 mVppd everywhere and the largest main cursor above (122 mV) with room to spare. The bench reads the threshold at codes 0, 32 and 63 only, which shows that the DAC rises with the code but does not judge every step. A DC sweep of thr_dac over all 64 codes, run from a scratch deck that is not committed, gave a smallest step of 1.67 mV at the outputs (slow devices, low resistors) against about 2.4 mV nominal, and 41 uA at most from vdd (ff).

## Lane after the mend

The CTLE change also moves the locked corners a little (boost at ss from 5.1 to 5.6 dB, DC gain within 0.5 dB), so the lane bench was rerun at tt, ss and ff. These runs came from the scratch configuration, with a command bench that calls the lane script through a small wrapper. The wrapper writes the kit's OSDI load into each run folder's ngspice start-up file, which the lane script's own start-up file leaves out. The command was `signoff sim build/crossed.toml lane --corner tt` and the same for ss and ff. Each compared 136 of 232 bits.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| prbs7_errors | 0 | 0 | 0 | 0 |
| eye_height_mvppd | 136.8 | 134.7 | 143.8 | 60 at ss |
| eye_width_ui | 0.928 | 0.913 | 0.945 | 0.45 at ss |
| timing_margin_ui | 0.449 | 0.218 | 0.366 | stretch |
| energy_pj_per_bit | 0.056 | 0.048 | 0.067 | 0.8 at tt |
| eye_width_error_pct | 0.5 | 0.9 | 1.2 | 20 |

The lane was also run once at the worst crossing for the front end, `signoff sim build/crossed.toml lane --corner ss_rc_low`, with the interpolator, clock buffers, divider and demux as they stand before their redesign. It compared 136 bits without error, with an eye height of 96.4 mVppd, an eye width of 0.942 UI, a timing margin of 0.322 UI and a main cursor of 59.7 mV, and the estimator chose thr_dac code 21. The eye is well above the specification's 60 mVppd but under the 100 mVppd that the plan's voltage budget designs for, because the main cursor follows the pair's gm times the load resistors, and both are low here.

Before the mend, the README's figures from `make check` on commit 6ec9a3c gave eye heights of 137.0, 143.9 and 137.5 mVppd and eye widths of 0.937, 0.942 and 0.942 UI at tt, ss and ff. The eye at ss is 6 % lower now and the one at ff 5 % higher, which matches the pulse responses.

## Demultiplexers and divider

demux14 and the divider were run after their rebuild on one clock and its own local inverse, from the committed circuits (commit 9aed9f2), with the demux deck's two duty cases (clk at 47 % and clkb at 53 %, and the reverse). `--at` sets rscale and cscale for this deck, because it scales its clock source resistors by rscale. Each run checked 144 bits.

| Condition | Command | setup_margin_ps | hold_margin_ps | bit_errors | Held |
|---|---|---|---|---|---|
| ss cold | `signoff sim signoff/prakal.toml demux --corner ss --at temp=0` | 28 | 35 | 0 | yes |
| ff hot, low supply | `signoff sim signoff/prakal.toml demux --corner ff --at temp=100 --at vdd=0.665` | 32 | 35 | 0 | yes |
| ss, low R and C | `signoff sim signoff/prakal.toml demux --corner ss --at rscale=0.85 --at cscale=0.85` | 24 | 35 | 0 | yes |
| ff, high R and C | `signoff sim signoff/prakal.toml demux --corner ff --at rscale=1.15 --at cscale=1.15` | 36 | 35 | 0 | yes |

The target is more than 10 ps of setup and hold at every corner. The hold figure is the floor of the deck's search, so the real hold margin is at least 35 ps. At the locked corners the same deck gives 24, 32 and 36 ps of setup at ss, tt and ff, and 16 ps at ss with doubled wires, after the front latches and the ck4 flops were widened (commit 9904abd).

## Interpolator and clock buffers

The pi bench was run on the cell that holds both interpolator copies (commit 85ce4b1 and later) at the three locked corners and at the four crossings, one condition a run, with both clock buffers and the lane's clock loads. The held-still figures come from the two cores with their selects driven directly, the step figures from one chained run of the whole cell through 24 steps (every quadrant crossing and 6-code steps both ways, the bus arrival moved across the period), six periods apart. A code counts as held when its last two edges agree within 0.5 ps, and a step settles when every later edge of its hold lies within 0.5 ps of its end phase. The ss cold crossing is the ss run at 0 C.

| Condition | Command | Codes held (clk, clkb) | inl_deg | nonmonotonic_codes | duty_clk_pct, duty_clkb_pct | spacing_error_ps | shortest_pulse_ps | settling_periods (clk, clkb) | Steps not held |
|---|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1` | 64, 64 | 8.42 | 0 | 51.82, 51.88 | 0.25 | 44.30 | 2, 2 | 0 |
| ss 100 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=1` | 64, 64 | 2.78 | 0 | 52.79, 52.69 | 0.28 | 44.07 | 7, 7 | 14 |
| ss cold | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0 --at wscale=1` | 64, 64 | 5.70 | 0 | 52.26, 52.29 | 0.27 | 45.61 | 3, 7 | 6 |
| ff | `signoff sim signoff/prakal.toml pi --corner ff --at temp=0 --at wscale=1` | 64, 64 | 11.23 | 0 | 51.49, 51.61 | 0.19 | 31.62 | 2, 3 | 0 |
| ff hot, low supply | `signoff sim signoff/prakal.toml pi --corner ff --at temp=100 --at vdd=0.665 --at wscale=1` | 64, 64 | 9.08 | 0 | 51.43, 51.53 | 0.25 | 47.55 | 1, 2 | 0 |
| ss, low R and C | `signoff sim signoff/prakal.toml pi --corner ss --at rscale=0.85 --at cscale=0.85 --at temp=100 --at wscale=1` | 64, 64 | 5.13 | 0 | 52.27, 52.29 | 0.29 | 47.19 | 7, 7 | 14 |
| ff, high R and C | `signoff sim signoff/prakal.toml pi --corner ff --at rscale=1.15 --at cscale=1.15 --at temp=0 --at wscale=1` | 64, 64 | 10.16 | 0 | 51.71, 51.86 | 0.22 | 46.45 | 2, 3 | 0 |

inl_deg and nonmonotonic_codes are the worse of the two copies, and the duty is the code furthest from 50 %. A step that is still moving at the end of its hold is counted as seven periods, one more than the hold. These step columns come from the bench with the steps six periods apart (commit f66a5fa). It now spaces them eight apart, because at ss a step can take about four periods to reach clkb. With that spacing the bench held every step at tt, ss 0 C and ss 100 C, and its worst settling was 2, 3 and 3 periods, with shortest pulses of 44.30, 45.61 and 44.07 ps (`signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1`, and `--corner ss` at temp=0 and temp=100).

Every condition holds all 64 codes on both copies, with INL within 15 degrees, no code that fails to advance, the duty within 50 ± 3 % and the clk-to-clkb spacing within 0.3 ps of 62.5 ps. So the held-still rows hold at every crossing and need no project row of their own. The step figures hold at tt and with fast devices at 100 C and 0.665 V, but not elsewhere. With slow devices the steps across a quadrant boundary and the steps just below one settle in three periods or more (and with fast devices and high R and C the step 0 to 58 takes three periods on clkb), and on the clkb copy a step can reach the clock four periods after its bus change, which leaves too few edges of a six-period hold to judge. With fast devices at 0 C one step (44 to 48) lands its bus change on the first stage's capture clock and leaves a 31.6 ps pulse. Both are described in the note "pi: runt pulses and slow settling on steps across a quadrant boundary". With doubled wire loads at ss 100 C (`signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=2`) code 48 was not held still on either copy and the worst duty read 53.8 %, so that run gave no INL.

The cell was then mended for doubled wires (the mid stage's own net drivers, a faster reset pulse in clkbuf and a wider capture clock chain, described in the note "pi: code 48 not held still at ss with doubled wire loads"), and every condition was run again on those circuits (commits 36c53ee and a4fc868, whose circuits are the same), with the steps eight periods apart.

| Condition | Codes held (clk, clkb) | inl_deg | nonmonotonic_codes | duty_clk_pct, duty_clkb_pct | spacing_error_ps | shortest_pulse_ps | settling_periods (clk, clkb) | Steps not held |
|---|---|---|---|---|---|---|---|---|
| tt | 64, 64 | 6.87 | 0 | 50.37, 50.43 | 0.24 | 46.52 | 2, 2 | 0 |
| ss 100 C | 64, 64 | 0.52 | 0 | 50.43, 50.39 | 0.29 | 46.77 | 2, 3 | 0 |
| ss 100 C, doubled wires | 64, 64 | 1.03 | 0 | 51.07, 51.09 | 0.28 | 50.35 | 2, 2 | 0 |
| ss cold | 64, 64 | 3.74 | 0 | 50.22, 50.28 | 0.27 | 48.57 | 3, 3 | 0 |
| ff | 64, 64 | 10.11 | 0 | 50.42, 50.53 | 0.19 | 47.50 | 2, 2 | 0 |
| ff hot, low supply | 64, 64 | 7.65 | 0 | 50.15, 50.22 | 0.25 | 49.98 | 1, 1 | 0 |
| ss, low R and C | 64, 64 | 2.86 | 0 | 50.27, 50.31 | 0.30 | 49.46 | 2, 3 | 0 |
| ff, high R and C | 64, 64 | 9.09 | 0 | 50.49, 50.59 | 0.22 | 32.81 | 2, 2 | 0 |

The commands are those of the first table, with `--at wscale=2` for the doubled wires. The held-still figures hold everywhere, with the duty now within 1.1 % of 50 %. The step at ff 0 C no longer leaves a runt, but with fast devices and high R and C one step now leaves a 32.8 ps pulse, and with slow devices the boundary steps still settle in three periods. Both stay open in signoff/pending (pi_step_settling). Neither column shows a lost period: at ss 0 C and 100 C both copies lose one clock period on every step down from code 16 or 48 that was run (two, four and six codes from 16, six from 48), which the bench now prints as longest_period_ps (see "pi: a clock period lost on steps down from a quadrant boundary at ss").

The pi bench's step run now makes one stepper move every ck2 edge (doc/pi_sweep.md), and its step columns above come from the earlier chain held eight periods a step. The new run was repeated once at the crossing with fast devices and R and C at 1.15 (`signoff sim signoff/prakal.toml pi --corner ff --at rscale=1.15 --at cscale=1.15 --at temp=0 --at wscale=1`, commit 8011c23, outside CI). It gave a longest period of 155.66 ps on clk and 158.45 ps on clkb and a shortest pulse of 30.78 ps on clk and 32.09 ps on clkb, so it misses both the 150 ps and the 40 ps of the rows that hold the locked corners. The same run with the stepper that keeps a boundary reached going down on its own label (commit dd86739) gave exactly these figures again, with a settling error of 31.93 ps and 425.8 CPU s for the step run. Its settling error was 31.93 ps, and its held-still figures were 64 codes on both copies, 9.09 degrees of INL, duty 50.49 and 50.59 % and a spacing error of 0.22 ps. The note "pi: lost periods and short pulses in the lane-rate step run" describes the reversal at 16 that leaves the short pulse.

## Not run yet

| Block | Bench | Reason |
|---|---|---|
| whole lane | model, lane | the model bench was not run, and the lane only as above |
| channel | channel | no corners, a fixed package and board model |

## Model rows at the crossed corners

With the probit estimator the model rows were run once at the four crossings, because the lock figure moves a great deal with the corner's pulse. The supply and temperature crossings used `signoff sim signoff/prakal.toml model --corner ss --at temp=0` and `--corner ff --at temp=100 --at vdd=0.665`. The R and C crossings used a scratch configuration under build/ with the same cells and model bench and the corners ss_rc_low and ff_rc_high above. Every run was on commit 80151cb, from the schematics, with the block runs of its own crossing. Lock and PRBS31 are the worst of 16 seeds of 1e6 bits, wakes the worst of 4 seeds of 32 wakes, and the jitter tolerance the worst of 16 seeds at 40 MHz.

| Crossing | Code | Lock (words, seed) | PRBS31 errors | Tracking, worst seed (codes rms) | Wake (words, seed) | SJ tolerance (UIpp) |
|---|---|---|---|---|---|---|
| ss cold | 14 | 1,229 (11) | 0 | 1.235 | 55 (3) | 0.250 |
| ff hot, low supply | 34 | 1,551 (10) | 0 | 1.457 | 133 (1) | 0.275 |
| ss, low R and C | 14 | 1,254 (13) | 0 | 1.284 | 56 (2) | 0.200 |
| ff, high R and C | 38 | 1,764 (12) | 0 | 1.530 | 53 (1) | 0.275 |

Every lock is within 4,096 words and under 2,048, and no crossing gives a PRBS31 error. The wake row is missed at ff hot with low supply, where one of the 128 wakes keeps its errors to word 133, so the wake tail of the pending list (map_est_wake_walk) reaches a crossing inside the specification's ranges. It stands in signoff/pending as model_wake_ff_hot.

With the wake gear's slope step limit (commit 4e47b4e, which changes only the wakes), the model rows were run once more at the four crossings with the same commands, from the schematics, on a copy of that commit. Lock, PRBS31, tracking and jitter tolerance came out the same as above, as they must, because the limit acts only in the wake gear.

| Crossing | Code | Lock (words, seed) | PRBS31 errors | Tracking, worst seed (codes rms) | Wake (words, seed) | SJ tolerance (UIpp) |
|---|---|---|---|---|---|---|
| ss cold | 14 | 1,229 (11) | 0 | 1.235 | 14 (1) | 0.250 |
| ff hot, low supply | 34 | 1,551 (10) | 0 | 1.457 | 43 (3) | 0.275 |
| ss, low R and C | 14 | 1,254 (13) | 0 | 1.284 | 31 (1) | 0.200 |
| ff, high R and C | 38 | 1,764 (12) | 0 | 1.530 | 105 (1) | 0.275 |

ff hot with low supply now meets the wake row, and ff with high R and C misses it: wake 23 of seed 1 starts with the slope 1.1 codes a word off after the idle (11.45 against 12.5), and the loop first moves mu further off while the phase wraps, then takes about 100 words to come back. Over seeds 1 to 12 of 32 wakes at each crossing (the lane model on each crossing's model_params.txt), the wakes past 64 words were 2 (worst 124), 0 (43), 1 (99) and 1 (73) at ff high R and C, ff hot, ss cold and ss low R and C, against 2 (255), 3 (133), 1 (256) and 0 (56) before the limit. The miss stands in signoff/pending as model_wake_ff_rc_high, in place of model_wake_ff_hot.

