# model: no lock in track mode at the fast corner

With the block figures of the fast corner, the first model's track mode (0.5 UI start, 0.4 % frequency offset, random walk and jitter on) did not lock within 16,384 words with seeds 1 and 2, and locked after 5,982 words with seed 3, while tt and ss locked. Two causes were found. The gamma table from central differences was three times too large and equal for both informative patterns, while at ff one pattern's gain is nine times the other's, and sign noise early in acquisition carried mu to a false frequency lock with the phase rotating. The table now takes a measured slope factor and main-cursor slope, and mu moves slowly and within a small range in the lock gear. The notes on the gamma table and on false frequency lock give the runs.
