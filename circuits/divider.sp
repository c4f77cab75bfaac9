* clock divider, 8 GHz clk to ck4 and ck2
.subckt divider clk rstb ck4 ck4b ck2 vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* local clock phases
Nclk_inv_p clkn clk vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nclk_inv_n clkn clk vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nclk_buf_p clkp clkn vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nclk_buf_n clkp clkn vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* ck4 toggle flop
Ncount4_master_in_p count4_master_in_up count4_slave_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_in_pc count4_master_x clkp count4_master_in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_in_nc count4_master_x clkn count4_master_in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_in_n count4_master_in_down count4_slave_x vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_out_p master4 count4_master_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_out_pr master4 rstb vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_out_n master4 count4_master_x count4_master_out_mid vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_out_nr count4_master_out_mid rstb vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_master_keep_p count4_master_keep_up master4 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_master_keep_pc count4_master_x clkn count4_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_master_keep_nc count4_master_x clkp count4_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_master_keep_n count4_master_keep_down master4 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_slave_in_p count4_slave_in_up master4 vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_in_pc count4_slave_x clkn count4_slave_in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_in_nc count4_slave_x clkp count4_slave_in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_in_n count4_slave_in_down master4 vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_out_p count4 count4_slave_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_out_pr count4 rstb vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_out_n count4 count4_slave_x count4_slave_out_mid vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_out_nr count4_slave_out_mid rstb vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount4_slave_keep_p count4_slave_keep_up count4 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_slave_keep_pc count4_slave_x clkp count4_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_slave_keep_nc count4_slave_x clkn count4_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount4_slave_keep_n count4_slave_keep_down count4 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* ck2 flop, toggles when count4 falls
Nxor_a_n next2 count4 count2_slave_x vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxor_a_p next2 count4_slave_x count2_slave_x vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxor_b_n next2 count4_slave_x count2 vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxor_b_p next2 count4 count2 vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ncount2_master_in_p count2_master_in_up next2 vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_in_pc count2_master_x clkp count2_master_in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_in_nc count2_master_x clkn count2_master_in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_in_n count2_master_in_down next2 vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_out_p master2 count2_master_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_out_pr master2 rstb vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_out_n master2 count2_master_x count2_master_out_mid vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_out_nr count2_master_out_mid rstb vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_master_keep_p count2_master_keep_up master2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_master_keep_pc count2_master_x clkn count2_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_master_keep_nc count2_master_x clkp count2_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_master_keep_n count2_master_keep_down master2 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_slave_in_p count2_slave_in_up master2 vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_in_pc count2_slave_x clkn count2_slave_in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_in_nc count2_slave_x clkp count2_slave_in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_in_n count2_slave_in_down master2 vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_out_p count2 count2_slave_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_out_pr count2 rstb vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_out_n count2 count2_slave_x count2_slave_out_mid vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_out_nr count2_slave_out_mid rstb vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ncount2_slave_keep_p count2_slave_keep_up count2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_slave_keep_pc count2_slave_x clkp count2_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_slave_keep_nc count2_slave_x clkn count2_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ncount2_slave_keep_n count2_slave_keep_down count2 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* output drivers
Nck4_drv_p ck4 count4_slave_x vdd vdd pmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4_drv_n ck4 count4_slave_x vss vss nmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4b_drv_p ck4b count4 vdd vdd pmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4b_drv_n ck4b count4 vss vss nmos_slvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nck4_align_p ck4b ck4 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nck4_align_n ck4b ck4 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nck4b_align_p ck4 ck4b vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nck4b_align_n ck4 ck4b vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nck2_pre_p count2n count2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nck2_pre_n count2n count2 vss vss nmos_slvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nck2_drv_p ck2 count2n vdd vdd pmos_slvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}
Nck2_drv_n ck2 count2n vss vss nmos_slvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}

* wire loads
Cw_clkn clkn vss {0.15f*cscale*wscale}
Cw_clkp clkp vss {0.15f*cscale*wscale}
Cw_master4 master4 vss {0.15f*cscale*wscale}
Cw_count4_master_x count4_master_x vss {0.15f*cscale*wscale}
Cw_count4_master_in_up count4_master_in_up vss {0.15f*cscale*wscale}
Cw_count4_master_in_down count4_master_in_down vss {0.15f*cscale*wscale}
Cw_count4_master_out_mid count4_master_out_mid vss {0.15f*cscale*wscale}
Cw_count4_master_keep_up count4_master_keep_up vss {0.15f*cscale*wscale}
Cw_count4_master_keep_down count4_master_keep_down vss {0.15f*cscale*wscale}
Cw_count4 count4 vss {0.15f*cscale*wscale}
Cw_count4_slave_x count4_slave_x vss {0.15f*cscale*wscale}
Cw_count4_slave_in_up count4_slave_in_up vss {0.15f*cscale*wscale}
Cw_count4_slave_in_down count4_slave_in_down vss {0.15f*cscale*wscale}
Cw_count4_slave_out_mid count4_slave_out_mid vss {0.15f*cscale*wscale}
Cw_count4_slave_keep_up count4_slave_keep_up vss {0.15f*cscale*wscale}
Cw_count4_slave_keep_down count4_slave_keep_down vss {0.15f*cscale*wscale}
Cw_next2 next2 vss {0.15f*cscale*wscale}
Cw_count2 count2 vss {0.15f*cscale*wscale}
Cw_master2 master2 vss {0.15f*cscale*wscale}
Cw_count2_master_x count2_master_x vss {0.15f*cscale*wscale}
Cw_count2_master_in_up count2_master_in_up vss {0.15f*cscale*wscale}
Cw_count2_master_in_down count2_master_in_down vss {0.15f*cscale*wscale}
Cw_count2_master_out_mid count2_master_out_mid vss {0.15f*cscale*wscale}
Cw_count2_master_keep_up count2_master_keep_up vss {0.15f*cscale*wscale}
Cw_count2_master_keep_down count2_master_keep_down vss {0.15f*cscale*wscale}
Cw_count2_slave_x count2_slave_x vss {0.15f*cscale*wscale}
Cw_count2_slave_in_up count2_slave_in_up vss {0.15f*cscale*wscale}
Cw_count2_slave_in_down count2_slave_in_down vss {0.15f*cscale*wscale}
Cw_count2_slave_out_mid count2_slave_out_mid vss {0.15f*cscale*wscale}
Cw_count2_slave_keep_up count2_slave_keep_up vss {0.15f*cscale*wscale}
Cw_count2_slave_keep_down count2_slave_keep_down vss {0.15f*cscale*wscale}
Cw_count2n count2n vss {0.15f*cscale*wscale}
.ends divider
