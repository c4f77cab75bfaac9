# pi: duty loops rang, raised the skew or moved the phase

A duty loop in clkbuf, with the input AC-coupled and biased from an amplifier that compares filtered clk and clkb, rang with a period of about 2 ns with a 100 ps sense filter, 40 kohm and 10 fF of input coupling and 20 fF on the amplifier output. With 10 kohm, 20 kohm with 5 fF and 60 fF it held 48.5 to 51 % for a 40 % or 60 % input at tt, ss and ff, but the reduced swing at its input raised the clk/clkb skew from 0.33 ps to 1.1 ps at tt and 1.4 ps at ss. Starving only the pull-ups of the first clkbuf inverters, so that only the falling edge of clk moves, corrected a 40 % input but left a 60 % input at 54 to 59 % with the header fully on. The loop was then put in pi, AC-coupling blend into the first restore inverter, which keeps the clkbuf skew (0.41 ps at tt) and gives 47.3 to 51.2 % at tt. Every version that moves the bias shifts the rising edge too, so the short pulse of a code step kicks the phase of the next few periods, and codes reached by a downward step read 0.56 ps early at tt and ff. With the loop in pi, INL at ff was 15 degrees against 7.0 degrees before, mostly from a larger S-shaped error within each quadrant, and that cause is not isolated yet.
