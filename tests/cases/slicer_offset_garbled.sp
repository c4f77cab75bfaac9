* A device line cut short and run into the next
.subckt latch inp inn out vdd vss
Ninp out inp tail vss nmos_slvt l=20n nfin=24
Ninn mid inn tail vss nmos_slvt l=20n nfin=24 Nload out mid vdd vdd pmos_slvt
.ends latch
