# pi: pre-interpolation node without swing at ss

The first pre-interpolation cell drove its slow node from two 1-fin inverters into 6 fF. At tt it gave 1.75 degrees of INL, but at ss (100 C) the node's time constant approached the 125 ps period, the mid net never crossed the driver's threshold and the interpolator gave no clock at all (hand-run sweep of pi.sp at ss, all 64 codes missing). The inputs were made 2 fins and the node 3 fF, after which all three nets swing at ss with the mid net 19.3 ps after the start net and 12.5 ps before the end net.
