# logic: four words from a sample to the code it sets

In the first cut of deser2 a word went through a register of its own before the word clock domain read it, and the stepper's codes were registered on the word clock before the serialiser put them out. From the middle of a sampled word to the middle of the code word it set, the loop took four words before any delay in the interpolator, slicers or demultiplexers, against the three that PREDICT_WORDS allows. The word clock domain now reads the group registers directly, which change only half a word away from its edge, and the serialiser takes the first code straight from the stepper half a word after the word clock edge. The loop is two and a half words without the lane's delay, which leaves half a word for it. The interpolator later turned out to take a whole word, and rx_logic now allows three and a half (Lane: the interpolator applies a code later than the model assumed).
