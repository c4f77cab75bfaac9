* ctle: source-degenerated CTLE, one stage
.subckt ctle inp inn outp outn nbias vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* loads
* The load is split so the gain and the common mode are set apart. 670 ohm a side sets the
* differential gain for about 90 mV of main cursor at the slicer, and the shared 730 ohm
* carries both tails to bring the output common mode down to about 0.46 V at tt.
Rshared vdd load {730*rscale}
Rload_p load outn {670*rscale}
Rload_n load outp {670*rscale}

* input pair
* slvt, 20 fins: 5.5 uA a fin leaves the tail 0.15 V at ss with the gates at 0.43 V, 3.2 mV of pair offset sigma
Nin_p outn inp src_p vss nmos_slvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}
Nin_n outp inn src_n vss nmos_slvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}

* split tails
* 24 fins against the 16-fin diode: 110 uA a side at tt
Ntail_p src_p nbias vss vss nmos_slvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}
Ntail_n src_n nbias vss vss nmos_slvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}

* RC degeneration
* 1.7 kohm puts the DC gain at -7 dB, and 60 fF gives about 6 dB of boost at 8 GHz, flat to 12 GHz
Rdegen src_p src_n {1.7k*rscale}
Cdegen src_p src_n {60f*cscale}

* wire loads
Cw_load load vss {0.15f*cscale*wscale}
Cw_src_p src_p vss {0.15f*cscale*wscale}
Cw_src_n src_n vss {0.15f*cscale*wscale}

.ends ctle
