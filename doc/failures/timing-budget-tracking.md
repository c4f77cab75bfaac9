# Timing budget not met at tt through tracking error

The lane bench at tt needs 0.952 UI of eye by the timing budget, while its transistor eye is 0.929 UI wide (`signoff sim signoff/prakal.toml lane --corner tt --at wscale=1` on commit 4c231e6). A side needs 0.476 UI, and the timing margin at the model's code is 0.458 UI.

The cause is the estimator's tracking error. On the worst of the 16 model seeds it is 2.30 codes rms (0.072 UI), where the architecture's budget took 0.019 UI. Summed in rms with 0.01 UI of jitter and multiplied by 4.9, it gives 0.356 UI a side against 0.106 there. With that tracking error and every other figure of this run, the eye needed would be 0.450 UI. The interpolator's INL of 8.45 degrees, against the 6 degrees that the budget allows, adds another 0.020 UI a side.

This is the same tracking error that keeps the model's lock row open, and the note on lock and tracking wander gives the thirteen attempts at it. The budget takes the tracking error as Gaussian out to 4.9 sigma, although the same 16 track runs of this lane run checked 1e6 PRBS31 bits each without an error. No fix has been tried for the budget alone. With the other figures of this run, the eye needed comes down to the 0.60 UI that the architecture designs for when the tracking error is 1.13 codes (0.035 UI) rms.
