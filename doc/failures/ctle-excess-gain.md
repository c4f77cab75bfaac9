# CTLE: gain too high for the error slicer

The first CTLE used 1 kohm loads and 220 uA a side on 40-fin input pairs, with 0.8 dB of DC gain and 7.6 dB at 8 GHz. Through the channel at tt its main cursor at the slicer input was 248 mV, while thr_dac reaches only 125 mV of differential threshold, so the error slicer's target level could never reach h0.
Long runs also compressed by 0.4 dB at tt and 0.8 dB at ss against the small-signal gain, partly because the output swing left the input pair only 0.15 V from drain to source.
We split the load into 670 ohm a side under a shared 730 ohm, which keeps the common-mode drop but cuts the differential gain, and halved the tail current on 20-fin pairs with 1.7 kohm and 60 fF of degeneration. The main cursor is now 90 mV at tt and 83 to 87 mV at ss and ff.
