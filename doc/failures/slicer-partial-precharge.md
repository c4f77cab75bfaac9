# Slicer: decision memory from a partial precharge

The error slicer's threshold, found with a slow input ramp at ss, moved by about 9 mV with the direction of the ramp, so each decision pulled the next one toward the opposite value. The data slicer showed the same effect at about 2 mV.
The precharge devices (3 fins on sa_p and sa_n, 2 fins on the pair drains) did not restore the nodes within the low half of the 8 GHz clock, and the error slicer's larger pair drains made it worse.
We moved every precharge device to 4 fins, and the memory fell to the ramp's own resolution (about 1 mV) in both slicers. The 20 mV resolve time at ss and 100 C stayed near 32 ps.
