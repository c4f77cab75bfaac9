# CTLE: boost followed the resistor corner against the devices

At the locked corners the resistor and device corners move together, so a slow pair's low gm met a high degeneration resistor and the boost at 8 GHz stayed between 5.1 and 5.8 dB. Crossed, they pull apart. With slow devices and R and C at 0.85 the boost fell to 3.9 dB and the main cursor at the slicer input to 59 mV, and with fast devices and R and C at 1.15 it rose to 7.3 dB (ctle deck from a scratch configuration holding these two corners, `signoff sim build/crossed.toml ctle --corner ss_rc_low,ff_rc_high`). Fast devices at 100 C and 0.665 V gave 4.9 dB (`signoff sim signoff/prakal.toml ctle --corner ff --at temp=100 --at vdd=0.665`).
The boost is set by gm times the degeneration resistance, and gm followed the devices and temperature while the resistor followed rscale alone.
Two changes were tried first on scratch copies of the cells. A beta-multiplier bias in place of the supply share, so that gm would follow 1/R, kept the spread at 3.9 to 6.8 dB with 2 kohm in its source, because the fixed 20 uA still carried half the diode current, and with 600 to 900 ohm it drew up to 0.9 mA and pushed the tails out of saturation. Wider tails and input pairs moved the whole range up or down by about 0.6 dB without narrowing it.
We now degenerate mostly with a 3-fin triode NMOS whose gate is on vdd, in parallel with 8 kohm, and raised the degeneration capacitor from 60 to 70 fF. Its resistance runs from 1.6 kohm at ff to 2.7 kohm at ss and follows the pair's gm. The boost at 8 GHz is now 5.3 to 5.8 dB at tt, ss, ff and all four crossings. The lane script's pulse response at the slicer input, run by hand at each of these seven conditions, put the worst peak-distortion eye at 106 mVppd (slow devices, R and C at 0.85) against 98 mVppd before, while the eye at ss fell from 151 to 142 mVppd, because ss now gets the full boost and its second post-cursor went from -2.9 to -4.8 mV. The transistor lane at tt, ss and ff stayed error-free on 136 compared bits, with eye heights of 136.8, 134.7 and 143.8 mVppd (`signoff sim build/crossed.toml lane`, the same scratch configuration with a command bench around the lane script).
