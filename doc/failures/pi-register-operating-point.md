# pi: no operating point with two copies at ss

The interpolator's 38 flops and 45 latches make the DC solution hard to find. At tt ngspice found it by source stepping after gmin stepping failed, which cost about 33 s of each run. With gmin stepping switched off (`.option gminsteps=0`) source stepping found it in 213 iterations at tt, but failed at ss ("Transient op failed, timestep too small"). At ss without that option the solution found left the output stuck after two edges for the whole run. The interpolator decks now start from rest (`tran ... uic`), and the first three periods let every register take the first code. The lane deck still starts from its operating point.
