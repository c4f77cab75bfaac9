# CTLE: output common mode too high at ff

With the tails mirrored from the fixed 20 uA reference alone, the load drop followed the resistor corner the wrong way, and the output common mode was 0.54 V at ff (0.735 V, rscale 0.85) against 0.43 V at ss.
A fixed current cannot hold the common mode within 0.42 to 0.50 V at both corners, because the supply and the load resistors move in opposite directions for it.
We added 7.2 kohm from vdd into the bias diode, so about three quarters of the diode current scales with vdd over the resistor corner. The common mode is now 0.44 V at ss, 0.46 V at tt and 0.49 V at ff.
