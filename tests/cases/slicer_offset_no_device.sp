* A cell with passive parts only
.subckt latch inp inn out vdd vss
Rload out vdd {1k*rscale}
Cw_out out vss {0.15f*cscale*wscale}
.ends latch
