# CTLE: bench load was three data slicers

The ctle deck loaded the CTLE with three data slicers, so each output leg carried three 24-fin input pairs. In the lane the same nodes (slp and sln) carry the even and odd data slicers, the error slicer and the dummy error slicer on clkb, and the two error slicers have 36-fin input pairs. That is 120 fins of input pair a leg against the deck's 72, and the threshold pairs and thr_dac hang on the other side of the error slicers' drains.

The deck now carries the lane's own load: the four slicers as in rx_lane, thr_dac at code 33 (the code the logic holds at tt) through 1 kohm on each code line, and the lane's wire loads on vcm, nbias, the slicer inputs, thp, thn, both clocks and the slicer outputs. Both clocks are still held high through 100 ohm, because the input pairs load the CTLE most while the slicers evaluate. The boost at 8 GHz fell by 0.11 to 0.35 dB and still lies between 5.16 and 5.60 dB at every locked corner and crossing. The DC operating point did not move.

| Condition | Command | Boost, three data slicers (dB) | Boost, lane's load (dB) | Peak (GHz) |
|---|---|---|---|---|
| tt | `signoff sim signoff/prakal.toml ctle --corner tt --at temp=25 --at vdd=0.70` | 5.72 | 5.53 | 8.5 |
| ss | `signoff sim signoff/prakal.toml ctle --corner ss --at temp=100 --at vdd=0.665` | 5.65 | 5.47 | 6.9 |
| ff | `signoff sim signoff/prakal.toml ctle --corner ff --at temp=0 --at vdd=0.735` | 5.46 | 5.24 | 10.3 |
| ff hot, low supply (the row ctle_boost_fast_hot) | `signoff sim signoff/prakal.toml ctle --corner ff` | 5.39 | 5.20 | 9.6 |

The three-slicer figures are from commit e49de37 and the others from commit 950e6a0. The crossed-corners document gives every crossing with the new load.

We also ran copies of the deck at ff hot, low supply by hand, to see which state of the load matters. With both clocks low the boost was 5.47 dB, and with clk high and clkb low 5.36 dB, so holding both clocks high is the harshest case and is kept. The threshold code hardly matters: codes 0, 33 and 63 gave 5.2033, 5.2033 and 5.2032 dB.
