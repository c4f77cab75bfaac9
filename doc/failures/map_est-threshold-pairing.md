# map_est: error samples paired with the wrong threshold

The first cut of the half-word thresholds kept the threshold records in a FIFO as deep as the code records and read them at the same index as the first code of each half word. The model compares every even sample's threshold with the one map_est pairs it with, and it found 1,262 mismatched words in 4,001 (`+mode=scenario +seed=1 +words=4000` on tests/cases/lane_tt.params). The first half of a word after each threshold change was folded at the new threshold, so after every eye window four samples taken at half the target level were read as signs at the full level. Each such word pulled the phase by several codes, and wakes slipped after the first eye window (a jump of 5 codes a word at word 217 after a wake on the ss parameters).

The threshold of a record reaches thr_code half a word after the word clock edge, one word clock edge before its codes reach map_est's code_applied, so the threshold FIFO is one word deeper and each half word reads one entry further on. The model's check then found no mismatched word, and the worst lock over 16 seeds fell from 2,895, 1,604 and 2,313 words to 1,545, 727 and 1,265 at tt, ss and ff. The model prints threshold_words_checked and threshold_mismatch_words with the code check.
