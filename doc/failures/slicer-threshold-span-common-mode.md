# Slicer: threshold span collapsed at the lane's common mode

At tt, with the slicer inputs at the CTLE's real output common mode of 0.48 V, the error slicer's threshold moved only 0.66 mV a code (31 mV at code 48), against the 125 mV needed at code 63.
The threshold pair shared the clocked tail with the input pair, and its gates sat near 0.44 V (thn fixed on tap 0, thp rising from it), so whenever the input common mode was higher the input pair took most of the tail current.
We gave the threshold pair its own 16-fin tail, made it 24 fins like the input pair, and drove thp and thn symmetrically about a fixed 0.67 vdd.
With the shared tail kept and only the DAC changed, code 63 still fell from 191 mV at 0.42 V to 101 mV at 0.52 V at tt, while the split tails give 157 mV and 140 mV there.
