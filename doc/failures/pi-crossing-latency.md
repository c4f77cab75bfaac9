# pi: three-period hold too short for masked quadrant crossings

With the net hold masks a step across a quadrant boundary reaches clk up to two periods after the retiming flops take it, because the units first leave the net, the net switches half a period later and the units come back a period after that. With the three-period hold of lane/pi_phase.py the sweep at tt reported 17 non-monotonic codes and 32 degrees of INL, since the crossings had not settled inside their measurement windows. A four-period hold measures every code but makes the sweep a third longer (about 250 s of CPU at tt).
