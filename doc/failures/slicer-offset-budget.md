# Slicer: offset sigma too close to the limit

The first data slicer used 16 fins on the input pair and 6 on the latch NMOS, and 24 seeded runs at ss with a threshold offset of 10 mV divided by the square root of the fins on every device gave an input offset sigma of 5.4 mV against the 6 mV limit.
A single 10 mV step on each device showed that the latch NMOS enters the input offset at about 0.35 times its own, and the latch PMOS and the precharge devices at 0.1 or less.
We moved the input pair to 24 fins and the latch NMOS to 8. With the final precharge sizes, 20 seeds at ss gave 4.1 mV for the data slicer and 4.9 mV for the error slicer, whose threshold pair adds its own share.
