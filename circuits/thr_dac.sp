* Threshold DAC, two R-2R ladders driven in opposite senses about a fixed common mode
.subckt thr_dac c0 c1 c2 c3 c4 c5 thp thn vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* code inverters
* 3 fins: their on-resistance in series with the 200k legs sets the DNL, -0.2 LSB at the MSB at ss
Ninv0p cb0 c0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv0n cb0 c0 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv1p cb1 c1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv1n cb1 c1 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv2p cb2 c2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv2n cb2 c2 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv3p cb3 c3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv3n cb3 c3 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv4p cb4 c4 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv4n cb4 c4 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv5p cb5 c5 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ninv5n cb5 c5 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf0p ct0 cb0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf0n ct0 cb0 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf1p ct1 cb1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf1n ct1 cb1 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf2p ct2 cb2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf2n ct2 cb2 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf3p ct3 cb3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf3n ct3 cb3 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf4p ct4 cb4 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf4n ct4 cb4 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf5p ct5 cb5 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuf5n ct5 cb5 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* thp ladder, rises with the code
* 100k rungs: both ladders draw 41 uA at most (ff) and drive thp and thn through 11.6k
* The divider on the output sets the common mode at 0.67 vdd and scales the span to 160 mV differential at tt.
Rpterm p0 vss {200k*rscale}
Rpleg0 ct0 p0 {200k*rscale}
Rpleg1 ct1 p1 {200k*rscale}
Rpleg2 ct2 p2 {200k*rscale}
Rpleg3 ct3 p3 {200k*rscale}
Rpleg4 ct4 p4 {200k*rscale}
Rpleg5 ct5 thp {200k*rscale}
Rprung0 p0 p1 {100k*rscale}
Rprung1 p1 p2 {100k*rscale}
Rprung2 p2 p3 {100k*rscale}
Rprung3 p3 p4 {100k*rscale}
Rprung4 p4 thp {100k*rscale}
Rpup thp vdd {17.36k*rscale}
Rpdown thp vss {54.41k*rscale}

* thn ladder, falls with the code
* Its divider sits lower by the ladder's full scale, so thn equals thp at code 0 and the common mode never moves.
Rnterm n0 vss {200k*rscale}
Rnleg0 cb0 n0 {200k*rscale}
Rnleg1 cb1 n1 {200k*rscale}
Rnleg2 cb2 n2 {200k*rscale}
Rnleg3 cb3 n3 {200k*rscale}
Rnleg4 cb4 n4 {200k*rscale}
Rnleg5 cb5 thn {200k*rscale}
Rnrung0 n0 n1 {100k*rscale}
Rnrung1 n1 n2 {100k*rscale}
Rnrung2 n2 n3 {100k*rscale}
Rnrung3 n3 n4 {100k*rscale}
Rnrung4 n4 thn {100k*rscale}
Rnup thn vdd {20.93k*rscale}
Rndown thn vss {35.43k*rscale}

* hold capacitors
* 8 fF: the threshold pair's tail and drains kick thp and thn down by up to 80 mV at each clock edge with no hold capacitance.
* More capacitance would miss the one-word settling at ss with doubled wires.
Chold_p thp vss {8f*cscale}
Chold_n thn vss {8f*cscale}

* wire loads
Cw_cb0 cb0 vss {0.15f*cscale*wscale}
Cw_cb1 cb1 vss {0.15f*cscale*wscale}
Cw_cb2 cb2 vss {0.15f*cscale*wscale}
Cw_cb3 cb3 vss {0.15f*cscale*wscale}
Cw_cb4 cb4 vss {0.15f*cscale*wscale}
Cw_cb5 cb5 vss {0.15f*cscale*wscale}
Cw_ct0 ct0 vss {0.15f*cscale*wscale}
Cw_ct1 ct1 vss {0.15f*cscale*wscale}
Cw_ct2 ct2 vss {0.15f*cscale*wscale}
Cw_ct3 ct3 vss {0.15f*cscale*wscale}
Cw_ct4 ct4 vss {0.15f*cscale*wscale}
Cw_ct5 ct5 vss {0.15f*cscale*wscale}
Cw_p0 p0 vss {0.15f*cscale*wscale}
Cw_p1 p1 vss {0.15f*cscale*wscale}
Cw_p2 p2 vss {0.15f*cscale*wscale}
Cw_p3 p3 vss {0.15f*cscale*wscale}
Cw_p4 p4 vss {0.15f*cscale*wscale}
Cw_n0 n0 vss {0.15f*cscale*wscale}
Cw_n1 n1 vss {0.15f*cscale*wscale}
Cw_n2 n2 vss {0.15f*cscale*wscale}
Cw_n3 n3 vss {0.15f*cscale*wscale}
Cw_n4 n4 vss {0.15f*cscale*wscale}
.ends thr_dac
