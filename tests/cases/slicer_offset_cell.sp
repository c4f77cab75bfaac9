* Small latch cell for the offset bench's netlist reader
.subckt latch inp inn out vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7
* input pair
Ninp out inp tail vss nmos_slvt l=20n nfin=24
+ asej={24*ajfin} adej={24*ajfin}
Ninn mid inn tail vss nmos_slvt l=20n nfin={6} asej={6 * ajfin}
Nload out mid vdd vdd pmos_slvt l=20n nfin=1

Rtail tail vss {1k*rscale}
Cw_out out vss {0.15f*cscale*wscale}
.ends latch

.subckt other a vdd vss
Nother a a vss vss nmos_lvt l=20n nfin=2
.ends other
