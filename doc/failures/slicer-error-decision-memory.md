# Error slicer: threshold moved with the last decision

The offset bench finds every threshold twice, once after two high decisions and once after two low ones. With 4-fin precharge devices the seed-free error slicer's two thresholds at thr_dac code 32 lay 4.8 mV either side of their mean at ss, and up to 6.0 mV over the 40 seeds (`signoff sim signoff/prakal.toml slicer_offset --corner ss`). The data slicer's stayed within 0.4 mV. With a DC input inside that band the error slicer returned 1 and 0 on alternate edges, so near its target level it would have reported a swing that the input does not have.
A 1 pF capacitor on thp and on thn, added by hand to the bench's deck, left the band as it was, so the DAC's kickback is not the cause. The pair drains carry the drains of both pairs, and the 4-fin precharge devices did not restore them within the low half of the 8 GHz clock at ss. Larger pairs made it worse: 36-fin pairs and a 16-fin latch NMOS with the 4-fin precharge devices gave 8.8 mV.
We moved all four precharge devices of the error slicer to 8 fins. With the 36-fin pairs and 16-fin latch NMOS that the offset needed, the band is now 1.5 mV either side for the seed-free cell and at most 2.2 mV over the seeds. The error slicer's clk load grows by 16 fins of PMOS gate, which the clk and clkb loads of the clock buffers must allow for.
