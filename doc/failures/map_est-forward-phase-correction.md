# map_est: phase table as a single forward correction

The phase table was first kept as a 6-bit correction of each code's phase (Q2.4, -2 to +1.94 codes) and read once, at the code nearest the predicted phase, in place of the 63-entry search. Two things went wrong. The measured table is taken from code 0, so its difference from the code bows inside every quadrant by up to 2.45 codes at tt and 3.6 at ff (model bench block figures at commit faa30c4), and the 6-bit field clipped it. With the field widened to 7 bits (-4 to +3.94 codes) the clipping went, but one read at the nearest code still left up to 1.6 codes of error at tt and 3.6 at ff between the phase asked for and the phase of the code applied (a numpy check over the two tables), about what no correction at all gives, because the correction changes by up to a code from one code to the next. Two or three fixed-point iterations with interpolation still left 1.0 and 2.6 codes. In the model ff lost lock on seed 5 (30,317 words against 1,908 with the search) and 13 of 256 wakes failed.

The table is now kept as 7-bit corrections (regs), and map_est searches it over the predicted quadrant and four codes either side (25 entries), which gives the same codes as the 63-entry search on every run compared (track and wake runs at tt and ff, identical output) at about a third of the comparators. A search-free inverse would need a second table loaded by the lane script or a division, and neither is built.
