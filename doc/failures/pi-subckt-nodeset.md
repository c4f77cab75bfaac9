# pi: nodesets on the retiming flops did not help

Nodesets written inside the pi subcircuit for every flop and latch node were not mapped to the instance. ngspice created them as new top-level nodes, the first Newton step reported a singular matrix, and a 1.5 ns run took 75 s instead of 16 s. With hierarchical names (v(xpi.fq0_m) and so on) at the top level the matrix was still singular on the first iteration, at an internal node of a pass-gate device, and the operating point still came from source stepping. Nodesets are therefore not used, and a deck that includes pi must keep source stepping enabled (ngspice's default).
