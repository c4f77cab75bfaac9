# pi: unit selects changed after the quiet window

The unit selects may change only while the start, mid and end nets agree, a window of about 27 to 31 ps each half period at tt. In the first version the strobe came through its own pre-interpolation stage, so it rose with the end net, and the select latches took 26 ps from the strobe (a 1-fin pass gate driven through a NOR, then two inverters), so the units moved 9 to 13 ps after the window closed (hand-run transient at tt, codes 0 to 8). Clocking the latches directly from a strobe without the pre-interpolation delay, about 12 ps ahead of the end net, with slvt 2-fin latch inverters, puts the unit changes 13 to 15 ps into a 27 ps window at tt. The first-stage capture clock was then delayed by four 1-fin inverters so that the first stage changes while the strobe is low at every code.
