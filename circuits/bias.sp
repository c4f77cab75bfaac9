* bias: CTLE tail reference from the 20 uA input and a supply-tracking share
.subckt bias iref nbias vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* supply-tracking share
* About 60 uA more flows from vdd through 7.2 kohm, so the tail current follows vdd and the
* resistor corner. The load drop then tracks them too and keeps the output common mode
* within 0.44 to 0.49 V, where a fixed 20 uA alone let it reach 0.54 V at ff.
Rsupply vdd iref {7.2k*rscale}

* 16 fins: about 5 uA a fin, the same density as the tails
Ndiode iref iref vss vss nmos_slvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}

* nbias filter, corner near 8 MHz
Rfilter iref nbias {10k*rscale}
Cdecap nbias vss {2p*cscale}

.ends bias
