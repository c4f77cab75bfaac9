* divider: 8 GHz clk to ck4 and ck2, shared by the three demultiplexers

* C2MOS latch, open while en is high, output held high while rstb is low
.subckt divider_latch d en enb x q rstb vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* clocked input inverter
* 3 fins: in the ck4 slave x carries the ck4 driver, the XOR and the master's input, and its edge
* sets how late ck4 rises after clk
Nin_p in_up d vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nin_pc x enb in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nin_nc x en in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nin_n in_down d vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* output NAND with rstb
* 3 fins, as the input stage: q drives the next latch and, in the slaves, the XOR and a 6-fin driver
Nout_p q x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nout_pr q rstb vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nout_n q x out_mid vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nout_nr out_mid rstb vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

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
Cw_out_mid out_mid vss {0.15f*cscale*wscale}
Cw_keep_up keep_up vss {0.15f*cscale*wscale}
Cw_keep_down keep_down vss {0.15f*cscale*wscale}
.ends divider_latch

* flop on the rising edge of clkp, q high and qx low in reset
.subckt divider_flop d clkp clkn q qx rstb vdd vss
xmaster d clkn clkp master_x master rstb vdd vss divider_latch
xslave master clkp clkn qx q rstb vdd vss divider_latch
Cw_master_x master_x vss {0.15f*cscale*wscale}
Cw_master master vss {0.15f*cscale*wscale}
.ends divider_flop

.subckt divider clk rstb ck4 ck4b ck2 vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* clk and its local inverse
* Both flops run on clk alone. clkb comes from another interpolator and is never used here.
* 3 fins: clkn and clkp each carry 16 fins of latch gates, and clk sees only 6 fins here
Nclk_inv_p clkn clk vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nclk_inv_n clkn clk vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nclk_buf_p clkp clkn vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nclk_buf_n clkp clkn vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* ck4 toggle
xcount4 count4_x clkp clkn count4 count4_x rstb vdd vss divider_flop

* ck2 toggles when count4 falls
* 2 fins: next2 has most of a clk period to settle after count4 moves
Nxor_a_n next2 count4 count2_x vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxor_a_p next2 count4_x count2_x vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxor_b_n next2 count4_x count2 vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxor_b_p next2 count4 count2 vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
xcount2 next2 clkp clkn count2 count2_x rstb vdd vss divider_flop

* output drivers
* 6 fins: ck4 and ck4b each reach eighteen latches in the three demuxes. The 1-fin pair between
* them pulls their crossings together.
Nck4_drv_p ck4 count4_x vdd vdd pmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4_drv_n ck4 count4_x vss vss nmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4b_drv_p ck4b count4 vdd vdd pmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4b_drv_n ck4b count4 vss vss nmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4_align_p ck4b ck4 vdd vdd pmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nck4_align_n ck4b ck4 vss vss nmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nck4b_align_p ck4 ck4b vdd vdd pmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
Nck4b_align_n ck4 ck4b vss vss nmos_slvt l=20n nfin=1 asej={ajfin} adej={ajfin} psej={pjfin} pdej={pjfin}
* 4 then 12 fins: ck2 feeds the three demuxes' local phases and the logic
Nck2_pre_p count2n count2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nck2_pre_n count2n count2 vss vss nmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nck2_drv_p ck2 count2n vdd vdd pmos_slvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}
Nck2_drv_n ck2 count2n vss vss nmos_slvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}

* wire loads
Cw_clkn clkn vss {0.15f*cscale*wscale}
Cw_clkp clkp vss {0.15f*cscale*wscale}
Cw_count4 count4 vss {0.15f*cscale*wscale}
Cw_count4_x count4_x vss {0.15f*cscale*wscale}
Cw_next2 next2 vss {0.15f*cscale*wscale}
Cw_count2 count2 vss {0.15f*cscale*wscale}
Cw_count2_x count2_x vss {0.15f*cscale*wscale}
Cw_count2n count2n vss {0.15f*cscale*wscale}
.ends divider
