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
* slvt, 20 fins: 5.5 uA a fin leaves the tail 0.18 V at ss with the gates at 0.46 V, 3.2 mV of pair offset sigma
Nin_p outn inp src_p vss nmos_slvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}
Nin_n outp inn src_n vss nmos_slvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}

* split tails
* 24 fins against the 16-fin diode: 110 uA a side at tt
Ntail_p src_p nbias vss vss nmos_slvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}
Ntail_n src_n nbias vss vss nmos_slvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}

* RC degeneration
* Most of the resistance is a triode NMOS with its gate on vdd, so it rises with the pair's falling gm at slow,
* hot or low-supply corners and ignores rscale. A resistor alone let the boost at 8 GHz run from 3.9 dB
* (ss devices, R and C at 0.85) to 7.3 dB (ff devices, R and C at 1.15).
* 3 fins: 2.0 kohm at tt, 1.6 to 2.7 kohm over the corners
Ndegen src_p vdd src_n vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
* 8 kohm in parallel keeps a linear share for long runs, 1.6 kohm in all at tt and a DC gain of -7 dB
Rdegen src_p src_n {8k*rscale}
* 70 fF puts the zero near 1.4 GHz and the boost at 8 GHz at 5.7 dB at tt
Cdegen src_p src_n {70f*cscale}

* wire loads
Cw_load load vss {0.15f*cscale*wscale}
Cw_src_p src_p vss {0.15f*cscale*wscale}
Cw_src_n src_n vss {0.15f*cscale*wscale}

.ends ctle
