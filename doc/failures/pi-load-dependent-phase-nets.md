# pi: phase nets slowed by the selected units

In the first hand-written interpolator each unit was a pass-gate mux followed by an inverter, so the unit's inverter gate hung on whichever phase net the unit had picked. With all 16 units on the even net its 6-fin driver gave a 53 ps edge, and with none on it 16 ps, so the phase of a code moved with how many units sat on each net. The sweep at tt showed steps from 0.5 to 3.8 ps a code instead of 1.95 ps. Each unit is now two equal tri-state inverters, one on each net, of which the select enables exactly one, so both nets carry the same 16 gates at every code and their edges no longer depend on the code.
