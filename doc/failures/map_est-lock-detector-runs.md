# map_est: lock detector on runs of three ones

A first lock detector also counted runs of three ones sampled below the target level, which on a clear pulse shows a phase passing a data edge. On this channel the CTLE leaves h1 + h-1 at 0.7 mV at tt, so a run of three ones sits at the target level and half of them read low in lock. The detector reopened P every few hundred words and no tt seed met the model's lock criterion (lane_model +mode=track with the tt model_params.txt). The test was dropped, and the detector now relies on the slope-signed signs of the informative samples alone.
