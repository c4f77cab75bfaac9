# map_est: slow pull-in after wake

With the plan's wake gear alone (K_v ten times larger in sigma for 32 words) a wake that found the phase 10 to 16 codes off and mu one code a word away from the walk slipped cycles for the rest of the 256 watched words, in about one wake in eight (lane_model +mode=wake on tests/cases/model_clear.params, seeds 1 to 4). The sign innovation is bounded at sigma_e per sample, while gamma*(c - tau) is not, so once tau has moved more than sigma_e/gamma from the codes still in flight, the next words pull it back, and a large error is closed at about one code a word. Early in each gear sigma_e is now taken 4 and then 2 times larger with K_v scaled to match, which keeps the gear's gains but lets a sign stand for a larger error, and mu is held still while the gear is widest so that a phase error not yet removed is not read as a frequency error. P falls to a quarter at each narrowing to keep the gains continuous.
