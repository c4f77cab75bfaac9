# Channel: slow tail from the loss branches

An earlier fit placed the skin branches from 32 MHz and the dielectric branches from 100 MHz, with R_DC of 3 ohm. Its ladder model showed 47 nH of branch inductance and a group delay of 600 ps at 10 MHz against 314 ps at 8 GHz, which would put a long slow tail on the pulse response. Each parallel R-L branch adds its full inductance below its corner, and the fit loaded the lowest branch heavily to follow sqrt(f) where the skin effect has not yet started. We now fit R(f) = sqrt(R_DC^2 + k^2 f) with branches starting where it leaves R_DC (about 76 MHz at 4 ohm), and start the dielectric branches at 0.5 GHz. The branch inductance fell to 10 nH and the group delay to 452 ps at 10 MHz against 328 ps at 8 GHz.
