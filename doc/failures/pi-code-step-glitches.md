# pi: runt pulses and lost edges on code steps

With the current sizes the sweep of `benches/pi_bench.py` still fails. At tt, 62 of 64 codes settle, but clk duty reaches 40.5 % and the shortest pulse is 40.1 ps. At ss (100 C), only 40 codes settle and the shortest pulse is 14.4 ps. The cause is not isolated yet. The candidates are the code change landing inside a blended edge (the retiming delay from the blend node through rck, the flops and the decode has not been measured against the quarter-period target), and the clock buffer's self-biased input, whose clk was close to a sine in the first runs. No fix has been made.
