# Threshold DAC: clock kickback on thp and thn

The first R-2R version of the DAC drove thp and thn through about 21 kOhm with nothing but the wires to hold them, and the error slicer's threshold at code 63 was only 27 mV at tt while thp - thn was 144 mV.
At each rising clock edge the threshold pair's falling tail and drains pull both gates down, and they starved the pair just while it was integrating.
With 4 fF on each output the dip was still 87 mV within 25 ps. The threshold at a single edge came back to 142 mV, but under a running clock the kick rectified and lifted the common mode of thp and thn by 55 mV before each edge, so the threshold rose to 155 mV.
We lowered the ladder to 100 kOhm rungs (11.6 kOhm at the outputs) and placed 8 fF on each output. A full-scale step still settles to within one step about 650 ps after the code changes at ss with doubled wires.
