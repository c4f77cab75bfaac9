# map_est: lock detector firing in normal tracking

With a window called bad at six or more leaning blocks of 16 and lock dropped on two bad windows in three, the ff model bench (`signoff sim signoff/prakal.toml model --corner ff`) gave 64 PRBS31 errors on seed 1. Tracking at ff wandered to -4.7 codes for about 60 words after word 52,600, which leaned enough blocks to drop lock at word 52,738, and the reopened P let the phase run 10 codes off during the new acquisition. A window is now bad at ten leaning blocks and lock drops after three bad windows in a row. The same 16 seeds then ran 1e6 bits each without an error at tt and ff (lane_model +mode=track with the corners' model_params.txt).

A restart after eight windows without lock cost PRBS31 errors at ss on 4 of 16 seeds (108 on seed 3, `signoff sim signoff/prakal.toml model --corner ss`), where the late odd instant of that interpolator kept the detector from reporting lock soon enough after the gear. With 16 windows the same 16 seeds ran clean at tt, ss and ff (lane_model +mode=track with each corner's model_params.txt).
