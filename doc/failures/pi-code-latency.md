# pi: held-still phases read before the code had arrived

With two capture stages a code reaches the output two to three periods after the bus changes, depending on where the change falls against the interpolator's own capture clock. A sweep that read each code on the last period of a 4-period hold, with the bus changing at the same point of every hold, caught codes 22 to 31 at tt on their first edge, because those codes' capture clock came just before the bus change and took it a period late. The held-still run now moves the bus change along with the capture clock, half a period from it, finds the latency from the first change, and reads each code on its last two edges, which must agree within 0.5 ps.
