# pi: phase-net select stuck at its power-up value

A phase net may switch between its two phases only while no unit uses it, so its select latch first opened only at a quadrant's first code. In a run that held code 0 from the start, the even net came up on ck180 and stayed there, because code 0 uses the even net and never frees it, and the output sat half a period away from where it belonged. The latch now also opens when its select disagrees with the quadrant held by the unit selects. In operation the two always agree while the net is in use, so this only acts after power-up.
