# demux14 opposite-edge transfers

In the same failing ss run the error copy also lost q1 in five of six groups. held_a and held_b launch on ck2 falling, which is the edge where the q0 and q1 output slaves close, and the local ck2n and ck2p phases were driven by 4-fin inverters into twelve latches. Slow, skewed ck2 phases that leave both latches open together are the likely cause, but the waveforms of that run were not examined. We raised the local drivers to 10 and 8 fins and put two 1-fin inverters after held_a, held_b and half_b (which has the same hazard on ck4). These changes went in together with the SLVT change, so the two causes were not separated.
