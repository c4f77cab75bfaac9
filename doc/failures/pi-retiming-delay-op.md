# pi: extra delay in the retiming clock broke the operating point

Four 2-fin inverters were added between rk1 and the rck driver to move the unit updates about 30 ps later, away from the blend crossing. With them the operating point failed at tt and ff even with source stepping ("timestep too small"), and with two inverters it converged but the 180 ps pulse on the 15 to 9 step at ss remained. The delay was taken out again.
