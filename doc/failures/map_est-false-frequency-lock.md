# map_est: false frequency lock during acquisition

At ff, with the gamma table matched to the measured gains, the estimator still failed to lock on 3 of 16 seeds in 16,384 words. In each of them mu went negative within the first 40 words and kept going (-8 to -13 codes a word against a true +2), while the phase rotated and the sign innovations roughly cancelled over each turn. The starting P22 of 26.2 (codes/word)^2 lets a handful of early signs move mu by several codes a word, and the rise pattern's stronger gain then biases the average over a rotation. Holding mu still for the first 128 words, or clipping mu at 4 codes a word in the lock gear, did not help on its own (10 and 5 failures of 16). Limiting each word's change of mu to 1/8 code a word in the lock gear, like the small integral path of a bang-bang loop, together with mu held within 4 codes a word of its value at the start of the gear and P12 kept at most P11/8, gave 16 of 16 at tt and ff (lane_model +mode=track +bits=300000, seeds 1 to 16, with the model_params.txt of each corner's model bench). The lock detector does not catch a fast rotation. With the code held at the start code (lane_model +mode=track +cut_loop +seed=2 with the ff model_params.txt) it never reported lock at 0.4 % and 3 % offset, but it did for 19,881 of the words at 1 % and 4,649 at 2 %, where four-word blocks span most of a UI and their signs cancel. A false lock after the gear therefore goes unflagged.

With the eye count of the note on the cut loop, a false frequency lock no longer passes as lock, and a closed eye block after the gear restarts it. The first version of the restart kept mu where it was and only bounded it within 4 codes a word of the last locked slope, so ff seed 4 restarted from -4 codes a word every 1,000 words and never locked (lane_model +mode=track +seed=4 on the ff model_params.txt of the CI run, 16,059 errors). A restart now also sets mu to that slope, or to zero when the lane has not locked since start. The 16 seeds at ff then run 1e6 bits each without an error, and the worst seed locks after 7,684 words (seed 16), against no lock in 16,384 words on seeds 4 and 9 before. Restarting every time from that slope took away the reach that the old restarts had, which moved mu by up to 4 codes a word each time, so at 1 % offset seed 9 of the logic bench's scenario never locked in 8,192 words (`lane_model +mode=scenario +seed=9 +freq_offset=0.01` on tests/cases/model_clear.params). Restarts without lock now begin twice from that slope and then 8 codes a word above and below it. Seeds 8 and 9 then lock at 1 % (words 1,557 and 2,874) and 2 % (2,904 and 2,858), and seed 8 at 3 % (7,879), while 4.5 % to 10 % and -6 % never lock and raise flag_no_lock.
