* test cells for tests/test_datasheet_figures.py
.subckt divider_cell a vdd vss
* 0.25 mA from vdd at rscale 2 with a at 0.5 V
R1 vdd a {1k*rscale}
R2 a vss {1k*rscale}
.ends divider_cell

.subckt driver_cell c y vdd vss
Np y c vdd vdd pmos_lvt l=20n nfin=2
Nn y c vss vss nmos_lvt l=20n nfin=2
* 0.05 mA from vdd at rscale 2 with y at 1 V
Rload y vss {10k*rscale}
.ends driver_cell

.subckt clocked_cell clk q vdd vss
Np q clk vdd vdd pmos_lvt l=20n nfin=2
.ends clocked_cell
