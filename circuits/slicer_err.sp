* StrongARM error slicer with threshold pair and NAND set-reset latch
.subckt slicer_err inp inn thp thn clk q qb vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* clocked tails
* 16 fins each: together the same clock load as the single 32-fin tail, 20 mV resolves in about 33 ps at ss and 100 C
* The threshold pair gets its own tail. On a shared tail the input pair took its current whenever the input common mode sat above thp and thn, and the threshold span fell to a third at 0.48 V.
Ntail tail clk vss vss nmos_slvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}
Ntailth tailth clk vss vss nmos_slvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}

* input pair
* 36 fins: 2.4 mV of offset sigma from the pair at thr_dac code 32
Ninp dp inp tail vss nmos_slvt l=20n nfin=36 asej={36*ajfin} adej={36*ajfin} psej={36*pjfin} pdej={36*pjfin}
Ninn dn inn tail vss nmos_slvt l=20n nfin=36 asej={36*ajfin} adej={36*ajfin} psej={36*pjfin} pdej={36*pjfin}

* threshold pair, thp above thn pulls against inp
* 36 fins, as the input pair: the pair enters the offset at 1.1 times its own, 2.6 mV at code 32
Nthp dn thp tailth vss nmos_slvt l=20n nfin=36 asej={36*ajfin} adej={36*ajfin} psej={36*pjfin} pdej={36*pjfin}
Nthn dp thn tailth vss nmos_slvt l=20n nfin=36 asej={36*ajfin} adej={36*ajfin} psej={36*pjfin} pdej={36*pjfin}

* cross-coupled latch, sa_p falls when inp wins
* 16 fins: the latch carries both pairs' current but only the input pair's share moves with the input,
* so it enters the offset at 0.9 times its own, 3.2 mV. At 24 fins 5 mV no longer resolved at ss and 100 C.
Nlnp sa_p sa_n dp vss nmos_slvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}
Nlnn sa_n sa_p dn vss nmos_slvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}
* 4 fins: PMOS mismatch only enters late in regeneration
Nlpp sa_p sa_n vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nlpn sa_n sa_p vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* precharge
* 8 fins: at 4 fins the threshold moved 4.8 mV with the last decision at ss, because the pair drains carry both pairs
Nrsp sa_p clk vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nrsn sa_n clk vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
* 8 fins: the pair drains are precharged too, so no charge from the last decision is left
Nrdp dp clk vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nrdn dn clk vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}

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
Cw_tailth tailth vss {0.15f*cscale*wscale}
Cw_dp dp vss {0.15f*cscale*wscale}
Cw_dn dn vss {0.15f*cscale*wscale}
Cw_sa_p sa_p vss {0.15f*cscale*wscale}
Cw_sa_n sa_n vss {0.15f*cscale*wscale}
Cw_qm qm vss {0.15f*cscale*wscale}
Cw_bm bm vss {0.15f*cscale*wscale}
.ends slicer_err
