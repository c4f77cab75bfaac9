# map_est: a covariance loop that folds eight words at once

The plan splits map_est's update in two: a state path that moves tau and mu a word at a time from gains it is given, and a covariance loop that folds eight words of information into P at once, one step a word on a shared floating-point multiplier and two adders, and carries P eight words ahead. It was built that way (the batch's S summed in fixed point, steps 0 to 7 of the fold and the carry on one `fp_mul` and two `fp_add`, the state path's gains P11 r and P12 r with r = 1/(1 + S P11) from the loop's latest P, taken at the mean of the folded P and the P carried ahead) and dropped. Every figure below is from the lane model on the block figures of the model bench at commit faa30c4 (`+mode=track`, seeds 1 to 16, and `+mode=wake +wakes=32`, seeds 1 to 4), worst lock in words and wakes per seed in words to the last error.

| Version | Lock, tt / ss / ff | PRBS31 errors | Wakes, tt / ss / ff |
|---|---|---|---|
| the design before it, P updated every word | 1,923 / 1,093 / 1,838 | 0 | 30 / 38 / 37 |
| loop, state path two words behind the samples with b taken back by S times the steps since, P11 clipped at T²/4 | no lock at tt (seed 1) | 164,981 (tt seed 1) | |
| the same, P11 clipped at T²/4 only in idle | 5,220 / 1,933 / 17,526 | 878 at ff | worst 256 at each corner |
| loop, state path within the word, gains counting all the information since a start or wake until the loop's first result | 1,419 / 1,055 / 1,459 | 0 | 255 / 256 / 256 |
| the same without that count | 1,424 / 1,096 / 2,138 | 0 | 33 / 46 / 255 |

Three causes, one for each row that failed:

- Clipped every batch. P starts with P22 at 26.2 (codes a word)², so carrying P eight words adds 64 P22, about 1,680 codes², to P11. P11 then meets T²/4 at every batch, the clip clears P12, and P22 never falls, because only the P12 term of the fold takes information on mu. A word-by-word update never reaches the clip outside idle.
- The correction for the steps since. With the state path two words behind, the samples were scored against a tau that has since moved, and the first-order correction b − S Δ is exact only while gamma Δ is well inside sigma. In acquisition the steps are several codes, the probit score saturates while S Δ does not, and the correction made tau swing from one word to the next (−6.8, +6.1, −1.2, −4.9 and +4.8 codes in the first five words after a wake, tt seed 1).
- The batch fold loses the slope. Folding a batch as if all its samples were taken at its first word drops the time spread of the samples, which is what carries information on mu. After a wake P12 is zero, so the first batch tells nothing of mu, and the loop's next P is 8 to 16 words old with P11 near 64 P22 (about 100 codes² after 1 µs of idle). The gains then follow single words for the first 20 to 30 words of the wake, and counting the information since the wake instead makes tau lag a slope error, which mu then learns in the wrong direction.

It was also not smaller. With four scoring lanes the loop version came to 41,474 cells in the flow's synthesis of map_est alone, against 37,416 for the four lanes with P updated every word (both the flow's synthesis script run on map_est alone, `flow/config.mk` with DESIGN_NAME set to map_est, on trees of commit 4830add with the changes, not committed), because the state path still formed the gains with a float multiply, add and reciprocal a word and took three float-times-fixed products.

A loop that could serve the state path would fold a batch's information matrix, S, the sum of j S_j and the sum of j² S_j over its words j, at the batch's centre, where it splits into one rank-one update on tau and one on mu (about ten products), and would hand the state path a P carried to the word that uses it. That is more than one multiplier can do in eight words, and it is not built; map_est keeps the update of every word, and map_est_pipeline stays in the pending list.

## Four scoring lanes

The other cut tried in the same round scores only the first four informative samples of a word, in four lanes, since a word holds about two on average and more than four in 2.7 % of words. With the float conversions each done by one shifter (bit-identical, below), `make cells` on that tree (commit 4830add with both changes, not committed) gave map_est 36,634 cells and rx_logic 47,824 flat, against 43,390 and 54,242. The model bench's rows were all met at tt, ss and ff (`signoff sim signoff/prakal.toml model` on that tree: lock 2,756, 943 and 1,720 words, wakes 58, 49 and 32, jitter tolerance 0.3, 0.225 and 0.125 UIpp), but it was not kept:

- At ff seed 9 the loop slipped under sinusoidal jitter of 0.15 and 0.2 UIpp (18 and 25 slips in 400,000 bits), where it had passed 0.3, and over seeds 1 to 48 at ff one seed slipped at 0.15 and at 0.2 UIpp against none with eight lanes (`+mode=sj +sj_mhz=40 +bits=400000` on the faa30c4 block figures).
- The logic unit test on a triangle pulse 0.4 % slow reached tracking at word 1,100 against its 1,000 (eight lanes: 1,000), and so did five and six lanes.

Eight lanes are kept, each sample in its own lane. The single-shifter conversions stay: `fp_scale` places its product 27 bits up and shifts it right once, and `fp_from_fixed` and `fp_sub` normalise with one right shift of the value placed nine bits up, in place of a left and a right shifter each. Every output of the lane model over 16 lock seeds and 4 wake seeds at each corner was byte-identical before and after.
