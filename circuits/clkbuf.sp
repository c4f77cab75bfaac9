* clkbuf: complementary sampling clocks with matched delay
.subckt clkbuf in clk clkb vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* clk branch, inverter then pass gate
* 4 fins: the interpolator output sees 16 fins over both branches
Na1p a1 in vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Na1n a1 in vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
* always-on pass gate stands in for the second inverter of the clkb branch, 4 fins to match its delay
Na2n a1 vdd a2 vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Na2p a1 vss a2 vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* clkb branch, two inverters
* 4 fins each: same input load and edge rate as the clk branch
Nb1p b1 in vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nb1n b1 in vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nb2p b2 b1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nb2n b2 b1 vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* edge alignment before the drivers
* 2 fins: weak against the 4-fin stages, pulls a2 and b2 crossings together
Nxap b2 a2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxan b2 a2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxbp a2 b2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxbn a2 b2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* output drivers
* 12 fins for two slicers on clk, 7p/6n for one on clkb, trimmed for skew under 0.8 ps at tt, ss and ff
Ndtp clk a2 vdd vdd pmos_lvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}
Ndtn clk a2 vss vss nmos_lvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}
Ndbp clkb b2 vdd vdd pmos_lvt l=20n nfin=7 asej={7*ajfin} adej={7*ajfin} psej={7*pjfin} pdej={7*pjfin}
Ndbn clkb b2 vss vss nmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}

* output edge alignment
* 3 fins: a quarter of the clk driver, enough to trim the last skew without slowing the edges
Nytp clkb clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nytn clkb clk vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nybp clk clkb vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nybn clk clkb vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* wire loads
Cw_a1 a1 vss {0.15f*cscale*wscale}
Cw_a2 a2 vss {0.15f*cscale*wscale}
Cw_b1 b1 vss {0.15f*cscale*wscale}
Cw_b2 b2 vss {0.15f*cscale*wscale}
.ends clkbuf
