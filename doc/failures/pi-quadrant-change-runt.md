# pi: runt pulses on downward steps across a quadrant

Steps that cross a quadrant boundary downwards (17 to 11, 49 to 43, 37 to 31, 33 to 27) gave clk pulses of 22 to 35 ps at tt, while steps inside a quadrant and upward crossings stayed near 45 ps or more. On such a step the even or odd net changes phase (ck180 to ck0, for example) while up to six units move onto it. With rck taken from r1, the new selects reach the units 80 to 110 ps after the blend crossing, inside the next blending interval, so the arriving units see the old phase for part of an edge and the blend node stalls. Moving the select buffers or the capture edge by one stage gave lost edges instead. Taking rck from blend itself brought the worst of these steps to 27 ps at tt, but at ss blend does not swing far enough to clock the flops, so every code read the same phase, and that change was undone. A lasting fix needs the phase-net switch and the unit moves to land in the window where the nets of the old and new quadrant agree, for example with a retiming clock taken from the earlier phase of the selected pair rather than from the output.
