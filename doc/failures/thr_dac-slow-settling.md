# Threshold DAC: full-scale step too slow

A step from code 0 to code 63 at ss with doubled wires reached only 77 % of its final value 600 ps after the code changed and 91 % after 1 ns, so the threshold was not settled within a word.
The 4 fF hold capacitors on thp and thn, placed to soak up the slicer kickback, sat behind six 1-fin PMOS switches in series and set a time constant near 400 ps.
We removed them, and the same step now settles to within one step 600 ps after the code changes. The reference leg still matches the tree, so the kickback on thp and thn stays alike.
