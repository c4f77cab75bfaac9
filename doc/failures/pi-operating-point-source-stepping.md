# pi: operating point found only by source stepping

The static interpolator has no floating node, and the phase sweep now starts without uic. At tt and ss, however, ngspice's direct Newton solve and both gmin-stepping passes still fail, and the operating point comes from source stepping. The likely cause is the 36 bistable latches in the retiming flops, which the solver must settle from an all-zero guess. A lane deck that includes pi therefore depends on source stepping staying enabled (ngspice's default). Nodesets on the slave latches are the next thing to try.
