# pi: quadrant mux too weak for the blending units

With 2-fin tri-state muxes and 1 fF of shaping capacitance, the selected phases on pa and pb swung only from 0.1 to 0.5 V at tt, with rising edges much slower than falling ones, so the blend node never reached the rails and its crossing depended on the DC level. The 32 unit gates already shape the edges, so the muxes were widened to 6 fins and the shaping capacitance was cut to 0.2 fF.
