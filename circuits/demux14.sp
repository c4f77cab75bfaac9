* demux14: CMOS 1:4 demultiplexer, 8 Gb/s in, four 2 Gb/s bits out

* C2MOS latch, open while en is high
.subckt demux14_latch d en enb q vdd vss fins=2
.param ajfin=9.18e-16 pjfin=1.22e-7

* clocked input inverter
* fins from the instance, set by the time its stage has to settle
Nin_p in_up d vdd vdd pmos_slvt l=20n nfin={fins} asej={fins*ajfin} adej={fins*ajfin} psej={fins*pjfin} pdej={fins*pjfin}
Nin_pc x enb in_up vdd pmos_slvt l=20n nfin={fins} asej={fins*ajfin} adej={fins*ajfin} psej={fins*pjfin} pdej={fins*pjfin}
Nin_nc x en in_down vss nmos_slvt l=20n nfin={fins} asej={fins*ajfin} adej={fins*ajfin} psej={fins*pjfin} pdej={fins*pjfin}
Nin_n in_down d vss vss nmos_slvt l=20n nfin={fins} asej={fins*ajfin} adej={fins*ajfin} psej={fins*pjfin} pdej={fins*pjfin}

* output inverter
* the fins of the input stage, because q drives one or two latches of about that size
Nout_p q x vdd vdd pmos_slvt l=20n nfin={fins} asej={fins*ajfin} adej={fins*ajfin} psej={fins*pjfin} pdej={fins*pjfin}
Nout_n q x vss vss nmos_slvt l=20n nfin={fins} asej={fins*ajfin} adej={fins*ajfin} psej={fins*pjfin} pdej={fins*pjfin}

* clocked keeper
* 1 fin: it only holds x against leakage while the latch is shut, and loads x least
Nkeep_p keep_up q vdd vdd pmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nkeep_pc x en keep_up vdd pmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nkeep_nc x enb keep_down vss nmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nkeep_n keep_down q vss vss nmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}

* wire loads
Cw_x x vss {0.15f*cscale*wscale}
Cw_in_up in_up vss {0.15f*cscale*wscale}
Cw_in_down in_down vss {0.15f*cscale*wscale}
Cw_keep_up keep_up vss {0.15f*cscale*wscale}
Cw_keep_down keep_down vss {0.15f*cscale*wscale}
.ends demux14_latch

* flop on the rising edge of ck
.subckt demux14_flop d ck ckb q vdd vss fins=2
xmaster d ckb ck mid vdd vss demux14_latch fins={fins}
xslave mid ck ckb q vdd vss demux14_latch fins={fins}
Cw_mid mid vss {0.15f*cscale*wscale}
.ends demux14_flop

* two inverters in series, for hold
.subckt demux14_delay a y vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* 1 fin: the most delay for the area, and the least load on a
Nfirst_p mid a vdd vdd pmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nfirst_n mid a vss vss nmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nsecond_p y mid vdd vdd pmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nsecond_n y mid vss vss nmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}

* wire loads
Cw_mid mid vss {0.15f*cscale*wscale}
.ends demux14_delay

.subckt demux14 d ck8master ck8slave ck4 ck4b ck2 q0 q1 q2 q3 vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* front clock inverses
* Each front latch is opened by its own clock and that clock's local inverse, never by the other
* phase, because clk and clkb come from separate interpolators and can be high together.
* 2 fins: each drives the five fins of clocked gates on one side of a front latch
Nmaster_inv_p ck8master_n ck8master vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nmaster_inv_n ck8master_n ck8master vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nslave_inv_p ck8slave_n ck8slave vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nslave_inv_n ck8slave_n ck8slave vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* ck2 phases
* 10 and 8 fins: twelve latches on each phase, and a slow ck2 edge lets the held bits race through
Nck2_inv_p ck2n ck2 vdd vdd pmos_slvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}
Nck2_inv_n ck2n ck2 vss vss nmos_slvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}
Nck2_buf_p ck2p ck2n vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nck2_buf_n ck2p ck2n vss vss nmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}

* front latches
* The master is open while ck8master is low and the slave while ck8slave is high. The even and
* error copies tie ck8slave to vdd, so they retime on one latch that closes on the next clk edge.
* 4 fins: a decision 60 ps late must cross both and reach the ck4 flops before ck4 moves,
* after a 6-code step and with doubled wires at ss too.
xfront_master d ck8master_n ck8master front vdd vss demux14_latch fins=4
xfront_slave front ck8slave ck8slave_n stream vdd vss demux14_latch fins=4

* 1:2 on ck4
* 3 fins: after a step a late bit reaches these masters about 35 ps before ck4 shuts them
xhalf_a stream ck4 ck4b half_a vdd vss demux14_flop fins=3
xhalf_b stream ck4b ck4 half_b vdd vss demux14_flop fins=3

* half_b launches on the edge where the align_b slave closes, so it is delayed first.
* 2 fins from here on: every stage has at least half a clk period to settle.
xhalf_b_delay half_b half_b_delayed vdd vss demux14_delay
xalign_b half_b_delayed ck4 ck4b aligned_b vdd vss demux14_flop fins=2

* first pair held over the ck2 falling edge
xheld_a half_a ck2n ck2p held_a vdd vss demux14_flop fins=2
xheld_b aligned_b ck2n ck2p held_b vdd vss demux14_flop fins=2

* held bits launch on the ck2 edge where the output slaves close, so they are delayed too
xheld_a_delay held_a held_a_delayed vdd vss demux14_delay
xheld_b_delay held_b held_b_delayed vdd vss demux14_delay

* outputs on the ck2 rising edge
xout0 held_b_delayed ck2p ck2n q0 vdd vss demux14_flop fins=2
xout1 held_a_delayed ck2p ck2n q1 vdd vss demux14_flop fins=2
xout2 aligned_b ck2p ck2n q2 vdd vss demux14_flop fins=2
xout3 half_a ck2p ck2n q3 vdd vss demux14_flop fins=2

* wire loads
Cw_ck8master_n ck8master_n vss {0.15f*cscale*wscale}
Cw_ck8slave_n ck8slave_n vss {0.15f*cscale*wscale}
Cw_ck2n ck2n vss {0.15f*cscale*wscale}
Cw_ck2p ck2p vss {0.15f*cscale*wscale}
Cw_front front vss {0.15f*cscale*wscale}
Cw_stream stream vss {0.15f*cscale*wscale}
Cw_half_a half_a vss {0.15f*cscale*wscale}
Cw_half_b half_b vss {0.15f*cscale*wscale}
Cw_half_b_delayed half_b_delayed vss {0.15f*cscale*wscale}
Cw_aligned_b aligned_b vss {0.15f*cscale*wscale}
Cw_held_a held_a vss {0.15f*cscale*wscale}
Cw_held_b held_b vss {0.15f*cscale*wscale}
Cw_held_a_delayed held_a_delayed vss {0.15f*cscale*wscale}
Cw_held_b_delayed held_b_delayed vss {0.15f*cscale*wscale}
.ends demux14
