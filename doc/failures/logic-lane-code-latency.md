# Lane: the interpolator applies a code later than the model assumes

The model applies each code and threshold three clk periods after the clk edge that toggles the ck2 edge that puts them out, and rx_logic's CODE_DELAY of 1 and PREDICT_WORDS of 3 were set for that timing. In the transistor lane the code passes the logic and the bus, then the interpolator's two capture stages and its unit selects, before it moves clk. The code first moves the third to fifth clk edge after the bus change, so the lane applies a code one to four periods later than the model does.

## Measurement

The pi bench's chained step run makes 24 steps with the bus change spread over the clk period. For each step we take the delay from the start of the bus edge to the first rising edge more than one code (1.95 ps) away from the phase held before the step, and count which rising edge after the bus change that is. The threshold of one code keeps out the coupling from the other copy, which moves clkb by up to 0.55 ps at ss before its own step arrives. ck2's delay after the clk rising edge that toggles it comes from the lane runs of the `.ci/run` on commit eacc22e.

| Condition | Run | First new clk edge after the bus change | Delay (ps) | First new clkb edge | Delay (ps) | ck2 after clk (ps) |
|---|---|---|---|---|---|---|
| tt | pi bench, commit 18f84dc | 3rd to 5th | 278.9 to 511.0 | 3rd to 5th | 357.8 to 573.8 | 46.2 to 50.0 |
| ss 100 C | pi bench of the `.ci/run` on eacc22e | 4th or 5th | 393.5 to 578.3 | 4th or 5th | 456.5 to 645.2 | 61.1 to 68.0 |
| ss 0 C | the same | 4th or 5th | 403.8 to 575.6 | 4th or 5th | 466.9 to 640.1 | |
| ss 100 C, doubled wires | the same | 4th or 5th | 419.1 to 606.2 | 4th or 5th | 483.7 to 672.1 | 68.0 to 77.5 |
| ff | pi bench, commit 18f84dc | 3rd to 5th | 263.5 to 501.8 | 3rd to 5th | 326.1 to 564.5 | 37.3 to 39.8 |

The tt and ff runs are `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1` and the same at ff with temp=0. Every row was read with `python3 benches/code_latency.py PI_FOLDER --lane LANE_FOLDER` on commit 650a005, which prints the table step by step. At ss the 5th edge is taken when the bus changes late in the clk period, from about 101 ps after a clk edge at 0 C, 106 ps at 100 C and 88 ps with doubled wires (to the spacing of the 24 steps). At tt and ff the count also depends on the code, because the second stage's strobe is chosen by the quadrant. At ff the clkb phase of the steps 12 to 16 and 60 to 0 moved by only 3.9 ps, just under two codes, so those two were not counted.

A code whose ck2 edge was toggled by clk edge N reaches the bus a time d after that edge, where d is ck2's delay plus the logic's own delay to the bus. It then first sets clk edge N + floor(d/T) + k, with T the clk period and k the count in the table. The logic has not been through the flow, so its delay is only the plan's estimate of 160 to 330 ps after ck2. With that estimate a code first sets clk edge N+4 to N+7 at tt and ff and N+5 to N+7 at ss, against the model's N+3. Even with no logic delay at all, ss gives N+4.

clkb takes the new code on the clkb edge after clk's first new edge, as the model pairs them, on every step at ss and ff and on 22 of 24 at tt. On the steps 0 to 58 and 32 to 26 at tt, that clkb edge moved 1.5 ps the wrong way and clkb took the new phase one period later.

## Model with the lane's latency

The model takes the latency as a plusarg (+code_latency, in clk periods, applied to the threshold as well). We ran rx_logic around the model with the parameters of the CI run on commit eacc22e, 16 track seeds and the 32-wake run at each corner (`model/obj_dir/Vlane_model +params=model_params.txt +mode=track +seed=N +code_latency=L`, and `+mode=wake +seed=1 +wakes=32 +code_latency=L`). Worst lock over the 16 seeds (with its seed) and wake words:

| code_latency | Lock tt | Lock ss | Lock ff | Wake tt, ss, ff (words) |
|---|---|---|---|---|
| 3, as the model has it | 30,675 (3) | 2,182 (15) | 20,397 (9) | 24, 29, 9 |
| 4 | 47,186 (6) | 4,202 (14) | 7,409 (5) | 43, 16, 14 |
| 5 | 17,460 (16) | 4,733 (5) | 11,151 (14) | 16, 52, 241 |
| 6 | | 2,963 (14) | | 32, 33, 13 |
| 7 | 21,155 (3) | 3,062 (7) | 7,575 (14) | 10, 46, 162 |

No seed had a PRBS31 error at any latency. The latency 3 row gives the CI figures again. A scenario run at ss (`+mode=scenario +seed=1`) counted 0 of 8,193 words where deser2's record of the codes did not match the codes the samples were taken at with latency 3, and 7,962 with latency 7, so the logic does pair each sample with the wrong code at the lane's latency. The loop still locks and runs error-free, but the wake row, met with latency 3, fails at ff with latencies 5 and 7 (241 and 162 words against 64), and the lock figures move by a factor of two or more from one latency to the next.

## Still open

The model's latency has to follow the lane's, which needs the logic's delay to the bus from the flow, and then rx_logic's CODE_DELAY and PREDICT_WORDS need checking at that latency, with the wake row over more seeds than one. The threshold has no capture stage, so its latency in the lane is shorter than the code's, which the model's single latency can't show. thr_dac's settling after a code change was not measured here.
