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

The bench judges the error slicer at code 32 only, and its offset grows with the code. At code 48 the threshold pair and the latch carry more unequal currents, the tails enter at 0.55 and the latch NMOS at 1.2, and `python3 benches/slicer_sensitivity.py build/signoff/prakal.sim.slicer_offset/spec/slicer_offset/ss slicer_err --code 48` predicts 5.9 mV with a memory of 2.9 mV. The same command gives 7.9 mV and 5.3 mV at code 63 and 4.5 mV and 0.6 mV at code 0, against 4.9 mV and 1.5 mV at code 32. This stays open for the codes above about 45.
