* rx_term: 50 ohm line termination and common-mode reference
.subckt rx_term padp padn vcm vdd vss

* line termination
Rterm_p padp vcm {50*rscale}
Rterm_n padn vcm {50*rscale}

* vcm divider, 0.69 of vdd (0.48 V at tt), 33 uA at tt
* At 9/14 of vdd the CTLE tails kept only 1 mV over saturation with ss devices and R at 0.85.
Rtop vdd vcm {6.5k*rscale}
Rbottom vcm vss {14.5k*rscale}

* 4 pF holds vcm against the common-mode kick of the pad
Cdecap vcm vss {4p*cscale}

.ends rx_term
