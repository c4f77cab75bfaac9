* StrongARM data slicer with NAND set-reset latch
.subckt slicer inp inn clk q qb vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* clocked tail
* 20 fins: sets the regeneration current, 20 mV resolves in about 35 ps at ss
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}

* input pair
* 24 fins: 2.9 mV of offset sigma from the pair
Ninp dp inp tail vss nmos_slvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}
Ninn dn inn tail vss nmos_slvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}

* cross-coupled latch, sa_p falls when inp wins
* 8 fins: the latch pair enters the offset at 0.35 times its own, about 1.8 mV
Nlnp sa_p sa_n dp vss nmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nlnn sa_n sa_p dn vss nmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
* 4 fins: PMOS mismatch only enters late in regeneration
Nlpp sa_p sa_n vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nlpn sa_n sa_p vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* precharge
* 4 fins: a partial reset left a decision-dependent offset of 9 mV in the error slicer
Nrsp sa_p clk vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nrsn sa_n clk vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
* 4 fins: the pair drains are precharged too, so no charge from the last decision is left
Nrdp dp clk vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nrdn dn clk vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* set-reset latch, q = nand(sa_p, qb)
* 8 fin pull-ups: the latch adds under 20 ps from sa_p to q at 90 % at ss
Nqpa q sa_p vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nqpb q qb vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqna q qb qm vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqnb qm sa_p vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nbpa qb sa_n vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nbpb qb q vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nbna qb q bm vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nbnb bm sa_n vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* wire loads
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_dp dp vss {0.15f*cscale*wscale}
Cw_dn dn vss {0.15f*cscale*wscale}
Cw_sa_p sa_p vss {0.15f*cscale*wscale}
Cw_sa_n sa_n vss {0.15f*cscale*wscale}
Cw_qm qm vss {0.15f*cscale*wscale}
Cw_bm bm vss {0.15f*cscale*wscale}
.ends slicer
