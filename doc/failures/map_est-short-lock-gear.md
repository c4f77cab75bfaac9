# map_est: a short lock gear loses the frequency search

With the probit observation the lock gear was cut from 512 to 128 words, which shortened the worst lock at tt from 2,895 to about 1,600 words. The lock gear holds mu within 4 codes a word of where it began, and a lane 0.8 % off (4.1 codes a word, twice the specification's offset) relies on the restarts that search 8 codes a word either side. With 128 words the restarts never found it, and the model's test at 0.8 % (`+mode=track +bits=200000 +seed=7 +walk=0 +freq_offset=0.008` on tests/cases/model_clear.params) ran 16,384 words without lock and a mean step of 0.79 codes a word against 4.10. The lock gear is back at 512 words, which locks that case in 1,024 words, and the worst lock over 16 seeds is 1,614, 974 and 1,866 words at tt, ss and ff (256 and 384 words gave 1,955 and 1,961 at tt).
