# Error slicer: offset sigma over the limit at code 32

The first run of the offset bench gave 7.19 mV for the error slicer at thr_dac code 32 and 3.48 mV for the data slicer, over 40 seeds at ss. The 4.9 mV recorded in "Slicer: offset sigma too close to the limit" has no bench in the project to rerun.
A 10 mV shift on one device at a time (benches/slicer_sensitivity.py) showed that both pairs enter at about 1.0 times their own shift and the latch NMOS at 0.9, against 0.35 in the data slicer. The latch NMOS carry the current of both pairs, but only the input pair's share moves with the input. With 8-fin latch devices the latch alone gave 4.9 mV of the 6.7 mV that the single shifts add up to.
Every figure below is from `signoff sim signoff/prakal.toml slicer_offset --corner ss` (40 seeds, code 32), with the memory as half the gap between the seed-free thresholds after high and after low decisions.

| Error slicer | Offset sigma (mV) | Memory (mV) |
|---|---|---|
| 24-fin pairs, 8-fin latch NMOS, 4-fin precharge | 7.19 | 4.8 |
| 16-fin latch NMOS | 6.12 | 2.9 |
| 16-fin latch NMOS, 36-fin pairs | 6.19 | 8.8 |
| 16-fin latch NMOS, 36-fin pairs, 8-fin precharge | 5.30 | 1.5 |

A 24-fin latch NMOS did not resolve 5 mV at ss and 100 C (`signoff sim signoff/prakal.toml slicer --corner ss --at temp=100`), so it was not kept. The larger pairs only helped once the precharge devices could reset the larger drains, as described in "Error slicer: threshold moved with the last decision".
We kept the last row. The slicer bench at ss then gives resolve_ps = 30.5 at 0 C and 33.2 at 100 C, and resolve_5mv_ps = 33.7 and 36.4, and the error slicer is now the slower slicer. A copy of the ctle bench's deck with the real error slicer at code 32 as the third load, run by hand at ss, showed the CTLE's gain at 8 GHz 0.04 dB lower and its peaking 0.05 dB lower than with the old error slicer.

The bench judges the error slicer at code 32 only, and its offset grows with the code. At code 48 the threshold pair and the latch carry more unequal currents, the tails enter at 0.55 and the latch NMOS at 1.2, and `python3 benches/slicer_sensitivity.py build/signoff/prakal.sim.slicer_offset/spec/slicer_offset/ss slicer_err --code 48` predicts 5.9 mV with a memory of 2.9 mV. The same command gives 7.9 mV and 5.3 mV at code 63 and 4.5 mV and 0.6 mV at code 0, against 4.9 mV and 1.5 mV at code 32.

## Offset at the codes the lane uses

The bench now takes `--code` and `--run`, so the error slicer can be measured at another thr_dac code on the cells and header of an earlier run, and `make slicer-offset-codes` runs the slow corner and then codes 48 and 63 (OFFSET_CODES sets others). The row itself is still judged at code 32. Every figure below is over the same 40 seeds at ss, on commit 45a7fe6. Code 32 comes from `signoff sim signoff/prakal.toml slicer_offset --corner ss --out build/slicer_offset_codes` and the others from `python3 benches/slicer_offset.py --run build/slicer_offset_codes/spec/slicer_offset/ss --code N`, which is what the make target runs.

| thr_dac code | Seed-free threshold (mV) | Offset sigma (mV) | Seed-free memory (mV) | Worst seed (mV) |
|---|---|---|---|---|
| 32 | 82.3 | 5.30 | 1.47 | 14.06 (seed 23) |
| 36 | 92.8 | 5.45 | 1.76 | 14.45 (seed 23) |
| 40 | 103.1 | 5.64 | 2.05 | 15.04 (seed 23) |
| 48 | 124.2 | 6.14 | 2.93 | 16.21 (seed 23) |
| 63 | 165.2 | 7.80 | 5.27 | 20.12 (seed 23) |

So the single-device shifts were close (5.9 and 7.9 mV predicted at 48 and 63), and the slicer misses 6 mV from about code 45 up.

To see which codes the lane needs, we traced thr_code through rx_logic on the model, with the parameters of the CI run on commit eacc22e, over the 16 track seeds (1e6 PRBS31 bits each) and the 32-wake run of each corner (`model/obj_dir/Vlane_model +params=model_params.txt +mode=track +seed=N +trace=FILE`, and `+mode=wake +seed=1 +wakes=32 +trace=FILE`). rx_logic changes thr_code only at word clock edges, so a trace line a word holds every code it applied. These runs give the CI figures again (lock 30,675, 2,182 and 20,397 words, wakes 24, 29 and 9 words at tt, ss and ff).

| Corner | Lowest code | Highest code | Codes of most words |
|---|---|---|---|
| tt | 15 | 36 | 32 to 34 |
| ss | 15 | 35 | 32 and 33 |
| ff | 14 | 33 | 29 and 30 |

The low codes are the eye words at half the target level. At the locked corners the lane never needs a code above 36, where the offset sigma is 5.45 mV at ss. The crossing of fast devices with high R and C has a main cursor of about 122 mV (see the crossed-corners document), which needs about code 43 at ff's 2.87 mV a step, and it has not been traced through the model. The logic can also move the level to either end of thr_dac before it raises its rail flag. No change to slicer_err or thr_dac was tried, because any change there moves every lane figure and needs the slicer, offset, demux and lane benches at three corners again.
