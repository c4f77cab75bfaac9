# pi: blend node short of the supply at ss

With 1-fin lvt units on both sides and 10 fF on the blend node, the blend node rose only to 0.64 V at tt and 0.59 V at ss (vdd 0.665 V), because the two-high PMOS stack is weaker than the NMOS stack. Duty came out at 58 to 61 % at tt. Going to 2-fin PMOS overshot to 37 to 40 % at tt and left the NMOS side short at ss. The pull-up devices were changed to slvt with 1 fin, which gives 52 to 54 % at tt before the restore stage, and the first restore inverter has 3 NMOS fins against 2 PMOS fins to pull the threshold down. At ss the blend node still reaches only 0.48 to 0.59 V at mid codes, and the clk duty there is 57 to 66 % depending on the code.
