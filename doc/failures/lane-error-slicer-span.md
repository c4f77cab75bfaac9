# lane: target level out of the error slicer's reach

The first lane run at typical measured a main cursor of 248 mV at the slicer input, while the error slicer's threshold moved only 0.66 mV a code (31 mV at code 48) at the CTLE's real output common mode of 0.48 V. The target level saturated at code 63 and the model's estimator never locked, because its gain table counts in DAC steps of a level it could not reach. The CTLE's gain was cut by about 8 dB (main cursor 90 mV) and the error slicer's threshold pair got its own tail, so code 63 now reaches 131 to 166 mV at every common mode and corner.
