# pi: no DC operating point

ngspice failed to find the transient operating point of the interpolator ("timestep too small" at the first time point), through gmin and source stepping, also without the clock buffer. The dynamic flops and the tri-state units leave nodes with no DC path in one state, which is the likely cause. The phase sweep therefore starts with uic and lets 1 ns settle before the first code is measured. A lane deck that includes pi will need the same start.
