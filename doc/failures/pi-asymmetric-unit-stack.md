# pi: even and odd halves of a unit were not the same stack

An AOI22 unit, with the even input at the supply end of the pull-up stack and the odd input at the output end, gave a 32 ps blend edge for code 0 and a 20 ps edge for code 16 at tt. The two codes should be identical, since one has all units on the even net and the other all on the odd net. The unit was changed to two tri-state inverters with the data device at the rail and the enable device at the output, the same for both halves, after which codes 0 and 16 give the same blend edge and phase to within 0.1 ps.
