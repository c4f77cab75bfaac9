* CMOS 1:4 demultiplexer, 8 Gb/s in, four 2 Gb/s bits out
.subckt demux14 d ck8 ck8b ck4 ck4b ck2 q0 q1 q2 q3 vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* local clock phases
* Each front latch inverts its own clock, so the even and error copies can tie ck8 to vdd
* and leave only the ck8b latch acting. 2 fins, one latch each.
Nck8_inv_p ck8n ck8 vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nck8_inv_n ck8n ck8 vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nck8b_inv_p ck8bn ck8b vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nck8b_inv_n ck8bn ck8b vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
* 10 and 8 fins: twelve latches on each phase, and a slow ck2 edge lets the held bits race through
Nck2_inv_p ck2n ck2 vdd vdd pmos_slvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}
Nck2_inv_n ck2n ck2 vss vss nmos_slvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}
Nck2_buf_p ck2p ck2n vdd vdd pmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nck2_buf_n ck2p ck2n vss vss nmos_slvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}

* retiming latches
* 3 fins: in the even and error copies a late decision passes both latches before clk rises
Nfront_master_in_p front_master_in_up d vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_master_in_pc front_master_x ck8n front_master_in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_master_in_nc front_master_x ck8 front_master_in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_master_in_n front_master_in_down d vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_master_out_p front front_master_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_master_out_n front front_master_x vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_master_keep_p front_master_keep_up front vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_master_keep_pc front_master_x ck8 front_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_master_keep_nc front_master_x ck8n front_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_master_keep_n front_master_keep_down front vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_slave_in_p front_slave_in_up front vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_slave_in_pc front_slave_x ck8bn front_slave_in_up vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_slave_in_nc front_slave_x ck8b front_slave_in_down vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_slave_in_n front_slave_in_down front vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_slave_out_p stream front_slave_x vdd vdd pmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_slave_out_n stream front_slave_x vss vss nmos_slvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nfront_slave_keep_p front_slave_keep_up stream vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_slave_keep_pc front_slave_x ck8b front_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_slave_keep_nc front_slave_x ck8bn front_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nfront_slave_keep_n front_slave_keep_down stream vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* 1:2 on ck4
* 2 fins with 1-fin keepers here and below: every stage has at least half a clk period to settle
* half_a flop
Nhalf_a_master_in_p half_a_master_in_up stream vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_master_in_pc half_a_master_x ck4 half_a_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_master_in_nc half_a_master_x ck4b half_a_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_master_in_n half_a_master_in_down stream vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_master_out_p half_a_mid half_a_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_master_out_n half_a_mid half_a_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_master_keep_p half_a_master_keep_up half_a_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_master_keep_pc half_a_master_x ck4b half_a_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_master_keep_nc half_a_master_x ck4 half_a_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_master_keep_n half_a_master_keep_down half_a_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_slave_in_p half_a_slave_in_up half_a_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_slave_in_pc half_a_slave_x ck4b half_a_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_slave_in_nc half_a_slave_x ck4 half_a_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_slave_in_n half_a_slave_in_down half_a_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_slave_out_p half_a half_a_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_slave_out_n half_a half_a_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_a_slave_keep_p half_a_slave_keep_up half_a vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_slave_keep_pc half_a_slave_x ck4 half_a_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_slave_keep_nc half_a_slave_x ck4b half_a_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_a_slave_keep_n half_a_slave_keep_down half_a vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* half_b flop
Nhalf_b_master_in_p half_b_master_in_up stream vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_master_in_pc half_b_master_x ck4b half_b_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_master_in_nc half_b_master_x ck4 half_b_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_master_in_n half_b_master_in_down stream vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_master_out_p half_b_mid half_b_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_master_out_n half_b_mid half_b_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_master_keep_p half_b_master_keep_up half_b_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_master_keep_pc half_b_master_x ck4 half_b_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_master_keep_nc half_b_master_x ck4b half_b_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_master_keep_n half_b_master_keep_down half_b_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_slave_in_p half_b_slave_in_up half_b_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_slave_in_pc half_b_slave_x ck4 half_b_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_slave_in_nc half_b_slave_x ck4b half_b_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_slave_in_n half_b_slave_in_down half_b_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_slave_out_p half_b half_b_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_slave_out_n half_b half_b_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nhalf_b_slave_keep_p half_b_slave_keep_up half_b vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_slave_keep_pc half_b_slave_x ck4b half_b_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_slave_keep_nc half_b_slave_x ck4 half_b_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_slave_keep_n half_b_slave_keep_down half_b vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* half_b launches on the edge where the align_b slave closes, so it is delayed by two 1-fin inverters
Nhalf_b_delay1_p half_b_delayn half_b vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_delay1_n half_b_delayn half_b vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_delay2_p half_b_delayed half_b_delayn vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhalf_b_delay2_n half_b_delayed half_b_delayn vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* align_b flop
Nalign_b_master_in_p align_b_master_in_up half_b_delayed vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_master_in_pc align_b_master_x ck4 align_b_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_master_in_nc align_b_master_x ck4b align_b_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_master_in_n align_b_master_in_down half_b_delayed vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_master_out_p align_b_mid align_b_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_master_out_n align_b_mid align_b_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_master_keep_p align_b_master_keep_up align_b_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_master_keep_pc align_b_master_x ck4b align_b_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_master_keep_nc align_b_master_x ck4 align_b_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_master_keep_n align_b_master_keep_down align_b_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_slave_in_p align_b_slave_in_up align_b_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_slave_in_pc align_b_slave_x ck4b align_b_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_slave_in_nc align_b_slave_x ck4 align_b_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_slave_in_n align_b_slave_in_down align_b_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_slave_out_p aligned_b align_b_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_slave_out_n aligned_b align_b_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nalign_b_slave_keep_p align_b_slave_keep_up aligned_b vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_slave_keep_pc align_b_slave_x ck4 align_b_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_slave_keep_nc align_b_slave_x ck4b align_b_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nalign_b_slave_keep_n align_b_slave_keep_down aligned_b vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* first pair held over the ck2 falling edge
* held_a flop
Nheld_a_master_in_p held_a_master_in_up half_a vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_master_in_pc held_a_master_x ck2n held_a_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_master_in_nc held_a_master_x ck2p held_a_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_master_in_n held_a_master_in_down half_a vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_master_out_p held_a_mid held_a_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_master_out_n held_a_mid held_a_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_master_keep_p held_a_master_keep_up held_a_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_master_keep_pc held_a_master_x ck2p held_a_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_master_keep_nc held_a_master_x ck2n held_a_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_master_keep_n held_a_master_keep_down held_a_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_slave_in_p held_a_slave_in_up held_a_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_slave_in_pc held_a_slave_x ck2p held_a_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_slave_in_nc held_a_slave_x ck2n held_a_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_slave_in_n held_a_slave_in_down held_a_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_slave_out_p held_a held_a_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_slave_out_n held_a held_a_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_a_slave_keep_p held_a_slave_keep_up held_a vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_slave_keep_pc held_a_slave_x ck2n held_a_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_slave_keep_nc held_a_slave_x ck2p held_a_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_slave_keep_n held_a_slave_keep_down held_a vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* held_b flop
Nheld_b_master_in_p held_b_master_in_up aligned_b vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_master_in_pc held_b_master_x ck2n held_b_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_master_in_nc held_b_master_x ck2p held_b_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_master_in_n held_b_master_in_down aligned_b vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_master_out_p held_b_mid held_b_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_master_out_n held_b_mid held_b_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_master_keep_p held_b_master_keep_up held_b_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_master_keep_pc held_b_master_x ck2p held_b_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_master_keep_nc held_b_master_x ck2n held_b_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_master_keep_n held_b_master_keep_down held_b_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_slave_in_p held_b_slave_in_up held_b_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_slave_in_pc held_b_slave_x ck2p held_b_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_slave_in_nc held_b_slave_x ck2n held_b_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_slave_in_n held_b_slave_in_down held_b_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_slave_out_p held_b held_b_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_slave_out_n held_b held_b_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nheld_b_slave_keep_p held_b_slave_keep_up held_b vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_slave_keep_pc held_b_slave_x ck2n held_b_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_slave_keep_nc held_b_slave_x ck2p held_b_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_slave_keep_n held_b_slave_keep_down held_b vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* outputs on the ck2 rising edge
* held bits launch on the ck2 edge where the output slaves close, so they are delayed too
Nheld_a_delay1_p held_a_delayn held_a vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_delay1_n held_a_delayn held_a vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_delay2_p held_a_delayed held_a_delayn vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_a_delay2_n held_a_delayed held_a_delayn vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_delay1_p held_b_delayn held_b vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_delay1_n held_b_delayn held_b vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_delay2_p held_b_delayed held_b_delayn vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nheld_b_delay2_n held_b_delayed held_b_delayn vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* out0 flop
Nout0_master_in_p out0_master_in_up held_b_delayed vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_master_in_pc out0_master_x ck2p out0_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_master_in_nc out0_master_x ck2n out0_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_master_in_n out0_master_in_down held_b_delayed vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_master_out_p out0_mid out0_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_master_out_n out0_mid out0_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_master_keep_p out0_master_keep_up out0_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_master_keep_pc out0_master_x ck2n out0_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_master_keep_nc out0_master_x ck2p out0_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_master_keep_n out0_master_keep_down out0_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_slave_in_p out0_slave_in_up out0_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_slave_in_pc out0_slave_x ck2n out0_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_slave_in_nc out0_slave_x ck2p out0_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_slave_in_n out0_slave_in_down out0_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_slave_out_p q0 out0_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_slave_out_n q0 out0_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout0_slave_keep_p out0_slave_keep_up q0 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_slave_keep_pc out0_slave_x ck2p out0_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_slave_keep_nc out0_slave_x ck2n out0_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout0_slave_keep_n out0_slave_keep_down q0 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* out1 flop
Nout1_master_in_p out1_master_in_up held_a_delayed vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_master_in_pc out1_master_x ck2p out1_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_master_in_nc out1_master_x ck2n out1_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_master_in_n out1_master_in_down held_a_delayed vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_master_out_p out1_mid out1_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_master_out_n out1_mid out1_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_master_keep_p out1_master_keep_up out1_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_master_keep_pc out1_master_x ck2n out1_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_master_keep_nc out1_master_x ck2p out1_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_master_keep_n out1_master_keep_down out1_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_slave_in_p out1_slave_in_up out1_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_slave_in_pc out1_slave_x ck2n out1_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_slave_in_nc out1_slave_x ck2p out1_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_slave_in_n out1_slave_in_down out1_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_slave_out_p q1 out1_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_slave_out_n q1 out1_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout1_slave_keep_p out1_slave_keep_up q1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_slave_keep_pc out1_slave_x ck2p out1_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_slave_keep_nc out1_slave_x ck2n out1_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout1_slave_keep_n out1_slave_keep_down q1 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* out2 flop
Nout2_master_in_p out2_master_in_up aligned_b vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_master_in_pc out2_master_x ck2p out2_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_master_in_nc out2_master_x ck2n out2_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_master_in_n out2_master_in_down aligned_b vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_master_out_p out2_mid out2_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_master_out_n out2_mid out2_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_master_keep_p out2_master_keep_up out2_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_master_keep_pc out2_master_x ck2n out2_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_master_keep_nc out2_master_x ck2p out2_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_master_keep_n out2_master_keep_down out2_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_slave_in_p out2_slave_in_up out2_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_slave_in_pc out2_slave_x ck2n out2_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_slave_in_nc out2_slave_x ck2p out2_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_slave_in_n out2_slave_in_down out2_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_slave_out_p q2 out2_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_slave_out_n q2 out2_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout2_slave_keep_p out2_slave_keep_up q2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_slave_keep_pc out2_slave_x ck2p out2_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_slave_keep_nc out2_slave_x ck2n out2_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout2_slave_keep_n out2_slave_keep_down q2 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* out3 flop
Nout3_master_in_p out3_master_in_up half_a vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_master_in_pc out3_master_x ck2p out3_master_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_master_in_nc out3_master_x ck2n out3_master_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_master_in_n out3_master_in_down half_a vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_master_out_p out3_mid out3_master_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_master_out_n out3_mid out3_master_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_master_keep_p out3_master_keep_up out3_mid vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_master_keep_pc out3_master_x ck2n out3_master_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_master_keep_nc out3_master_x ck2p out3_master_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_master_keep_n out3_master_keep_down out3_mid vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_slave_in_p out3_slave_in_up out3_mid vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_slave_in_pc out3_slave_x ck2n out3_slave_in_up vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_slave_in_nc out3_slave_x ck2p out3_slave_in_down vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_slave_in_n out3_slave_in_down out3_mid vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_slave_out_p q3 out3_slave_x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_slave_out_n q3 out3_slave_x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nout3_slave_keep_p out3_slave_keep_up q3 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_slave_keep_pc out3_slave_x ck2p out3_slave_keep_up vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_slave_keep_nc out3_slave_x ck2n out3_slave_keep_down vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nout3_slave_keep_n out3_slave_keep_down q3 vss vss nmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* wire loads
Cw_ck8n ck8n vss {0.15f*cscale*wscale}
Cw_ck8bn ck8bn vss {0.15f*cscale*wscale}
Cw_ck2n ck2n vss {0.15f*cscale*wscale}
Cw_ck2p ck2p vss {0.15f*cscale*wscale}
Cw_front front vss {0.15f*cscale*wscale}
Cw_front_master_x front_master_x vss {0.15f*cscale*wscale}
Cw_front_master_in_up front_master_in_up vss {0.15f*cscale*wscale}
Cw_front_master_in_down front_master_in_down vss {0.15f*cscale*wscale}
Cw_front_master_keep_up front_master_keep_up vss {0.15f*cscale*wscale}
Cw_front_master_keep_down front_master_keep_down vss {0.15f*cscale*wscale}
Cw_stream stream vss {0.15f*cscale*wscale}
Cw_front_slave_x front_slave_x vss {0.15f*cscale*wscale}
Cw_front_slave_in_up front_slave_in_up vss {0.15f*cscale*wscale}
Cw_front_slave_in_down front_slave_in_down vss {0.15f*cscale*wscale}
Cw_front_slave_keep_up front_slave_keep_up vss {0.15f*cscale*wscale}
Cw_front_slave_keep_down front_slave_keep_down vss {0.15f*cscale*wscale}
Cw_half_a_mid half_a_mid vss {0.15f*cscale*wscale}
Cw_half_a_master_x half_a_master_x vss {0.15f*cscale*wscale}
Cw_half_a_master_in_up half_a_master_in_up vss {0.15f*cscale*wscale}
Cw_half_a_master_in_down half_a_master_in_down vss {0.15f*cscale*wscale}
Cw_half_a_master_keep_up half_a_master_keep_up vss {0.15f*cscale*wscale}
Cw_half_a_master_keep_down half_a_master_keep_down vss {0.15f*cscale*wscale}
Cw_half_a half_a vss {0.15f*cscale*wscale}
Cw_half_a_slave_x half_a_slave_x vss {0.15f*cscale*wscale}
Cw_half_a_slave_in_up half_a_slave_in_up vss {0.15f*cscale*wscale}
Cw_half_a_slave_in_down half_a_slave_in_down vss {0.15f*cscale*wscale}
Cw_half_a_slave_keep_up half_a_slave_keep_up vss {0.15f*cscale*wscale}
Cw_half_a_slave_keep_down half_a_slave_keep_down vss {0.15f*cscale*wscale}
Cw_half_b_mid half_b_mid vss {0.15f*cscale*wscale}
Cw_half_b_master_x half_b_master_x vss {0.15f*cscale*wscale}
Cw_half_b_master_in_up half_b_master_in_up vss {0.15f*cscale*wscale}
Cw_half_b_master_in_down half_b_master_in_down vss {0.15f*cscale*wscale}
Cw_half_b_master_keep_up half_b_master_keep_up vss {0.15f*cscale*wscale}
Cw_half_b_master_keep_down half_b_master_keep_down vss {0.15f*cscale*wscale}
Cw_half_b half_b vss {0.15f*cscale*wscale}
Cw_half_b_slave_x half_b_slave_x vss {0.15f*cscale*wscale}
Cw_half_b_slave_in_up half_b_slave_in_up vss {0.15f*cscale*wscale}
Cw_half_b_slave_in_down half_b_slave_in_down vss {0.15f*cscale*wscale}
Cw_half_b_slave_keep_up half_b_slave_keep_up vss {0.15f*cscale*wscale}
Cw_half_b_slave_keep_down half_b_slave_keep_down vss {0.15f*cscale*wscale}
Cw_half_b_delayn half_b_delayn vss {0.15f*cscale*wscale}
Cw_half_b_delayed half_b_delayed vss {0.15f*cscale*wscale}
Cw_align_b_mid align_b_mid vss {0.15f*cscale*wscale}
Cw_align_b_master_x align_b_master_x vss {0.15f*cscale*wscale}
Cw_align_b_master_in_up align_b_master_in_up vss {0.15f*cscale*wscale}
Cw_align_b_master_in_down align_b_master_in_down vss {0.15f*cscale*wscale}
Cw_align_b_master_keep_up align_b_master_keep_up vss {0.15f*cscale*wscale}
Cw_align_b_master_keep_down align_b_master_keep_down vss {0.15f*cscale*wscale}
Cw_aligned_b aligned_b vss {0.15f*cscale*wscale}
Cw_align_b_slave_x align_b_slave_x vss {0.15f*cscale*wscale}
Cw_align_b_slave_in_up align_b_slave_in_up vss {0.15f*cscale*wscale}
Cw_align_b_slave_in_down align_b_slave_in_down vss {0.15f*cscale*wscale}
Cw_align_b_slave_keep_up align_b_slave_keep_up vss {0.15f*cscale*wscale}
Cw_align_b_slave_keep_down align_b_slave_keep_down vss {0.15f*cscale*wscale}
Cw_held_a_mid held_a_mid vss {0.15f*cscale*wscale}
Cw_held_a_master_x held_a_master_x vss {0.15f*cscale*wscale}
Cw_held_a_master_in_up held_a_master_in_up vss {0.15f*cscale*wscale}
Cw_held_a_master_in_down held_a_master_in_down vss {0.15f*cscale*wscale}
Cw_held_a_master_keep_up held_a_master_keep_up vss {0.15f*cscale*wscale}
Cw_held_a_master_keep_down held_a_master_keep_down vss {0.15f*cscale*wscale}
Cw_held_a held_a vss {0.15f*cscale*wscale}
Cw_held_a_slave_x held_a_slave_x vss {0.15f*cscale*wscale}
Cw_held_a_slave_in_up held_a_slave_in_up vss {0.15f*cscale*wscale}
Cw_held_a_slave_in_down held_a_slave_in_down vss {0.15f*cscale*wscale}
Cw_held_a_slave_keep_up held_a_slave_keep_up vss {0.15f*cscale*wscale}
Cw_held_a_slave_keep_down held_a_slave_keep_down vss {0.15f*cscale*wscale}
Cw_held_b_mid held_b_mid vss {0.15f*cscale*wscale}
Cw_held_b_master_x held_b_master_x vss {0.15f*cscale*wscale}
Cw_held_b_master_in_up held_b_master_in_up vss {0.15f*cscale*wscale}
Cw_held_b_master_in_down held_b_master_in_down vss {0.15f*cscale*wscale}
Cw_held_b_master_keep_up held_b_master_keep_up vss {0.15f*cscale*wscale}
Cw_held_b_master_keep_down held_b_master_keep_down vss {0.15f*cscale*wscale}
Cw_held_b held_b vss {0.15f*cscale*wscale}
Cw_held_b_slave_x held_b_slave_x vss {0.15f*cscale*wscale}
Cw_held_b_slave_in_up held_b_slave_in_up vss {0.15f*cscale*wscale}
Cw_held_b_slave_in_down held_b_slave_in_down vss {0.15f*cscale*wscale}
Cw_held_b_slave_keep_up held_b_slave_keep_up vss {0.15f*cscale*wscale}
Cw_held_b_slave_keep_down held_b_slave_keep_down vss {0.15f*cscale*wscale}
Cw_held_a_delayn held_a_delayn vss {0.15f*cscale*wscale}
Cw_held_a_delayed held_a_delayed vss {0.15f*cscale*wscale}
Cw_held_b_delayn held_b_delayn vss {0.15f*cscale*wscale}
Cw_held_b_delayed held_b_delayed vss {0.15f*cscale*wscale}
Cw_out0_mid out0_mid vss {0.15f*cscale*wscale}
Cw_out0_master_x out0_master_x vss {0.15f*cscale*wscale}
Cw_out0_master_in_up out0_master_in_up vss {0.15f*cscale*wscale}
Cw_out0_master_in_down out0_master_in_down vss {0.15f*cscale*wscale}
Cw_out0_master_keep_up out0_master_keep_up vss {0.15f*cscale*wscale}
Cw_out0_master_keep_down out0_master_keep_down vss {0.15f*cscale*wscale}
Cw_out0_slave_x out0_slave_x vss {0.15f*cscale*wscale}
Cw_out0_slave_in_up out0_slave_in_up vss {0.15f*cscale*wscale}
Cw_out0_slave_in_down out0_slave_in_down vss {0.15f*cscale*wscale}
Cw_out0_slave_keep_up out0_slave_keep_up vss {0.15f*cscale*wscale}
Cw_out0_slave_keep_down out0_slave_keep_down vss {0.15f*cscale*wscale}
Cw_out1_mid out1_mid vss {0.15f*cscale*wscale}
Cw_out1_master_x out1_master_x vss {0.15f*cscale*wscale}
Cw_out1_master_in_up out1_master_in_up vss {0.15f*cscale*wscale}
Cw_out1_master_in_down out1_master_in_down vss {0.15f*cscale*wscale}
Cw_out1_master_keep_up out1_master_keep_up vss {0.15f*cscale*wscale}
Cw_out1_master_keep_down out1_master_keep_down vss {0.15f*cscale*wscale}
Cw_out1_slave_x out1_slave_x vss {0.15f*cscale*wscale}
Cw_out1_slave_in_up out1_slave_in_up vss {0.15f*cscale*wscale}
Cw_out1_slave_in_down out1_slave_in_down vss {0.15f*cscale*wscale}
Cw_out1_slave_keep_up out1_slave_keep_up vss {0.15f*cscale*wscale}
Cw_out1_slave_keep_down out1_slave_keep_down vss {0.15f*cscale*wscale}
Cw_out2_mid out2_mid vss {0.15f*cscale*wscale}
Cw_out2_master_x out2_master_x vss {0.15f*cscale*wscale}
Cw_out2_master_in_up out2_master_in_up vss {0.15f*cscale*wscale}
Cw_out2_master_in_down out2_master_in_down vss {0.15f*cscale*wscale}
Cw_out2_master_keep_up out2_master_keep_up vss {0.15f*cscale*wscale}
Cw_out2_master_keep_down out2_master_keep_down vss {0.15f*cscale*wscale}
Cw_out2_slave_x out2_slave_x vss {0.15f*cscale*wscale}
Cw_out2_slave_in_up out2_slave_in_up vss {0.15f*cscale*wscale}
Cw_out2_slave_in_down out2_slave_in_down vss {0.15f*cscale*wscale}
Cw_out2_slave_keep_up out2_slave_keep_up vss {0.15f*cscale*wscale}
Cw_out2_slave_keep_down out2_slave_keep_down vss {0.15f*cscale*wscale}
Cw_out3_mid out3_mid vss {0.15f*cscale*wscale}
Cw_out3_master_x out3_master_x vss {0.15f*cscale*wscale}
Cw_out3_master_in_up out3_master_in_up vss {0.15f*cscale*wscale}
Cw_out3_master_in_down out3_master_in_down vss {0.15f*cscale*wscale}
Cw_out3_master_keep_up out3_master_keep_up vss {0.15f*cscale*wscale}
Cw_out3_master_keep_down out3_master_keep_down vss {0.15f*cscale*wscale}
Cw_out3_slave_x out3_slave_x vss {0.15f*cscale*wscale}
Cw_out3_slave_in_up out3_slave_in_up vss {0.15f*cscale*wscale}
Cw_out3_slave_in_down out3_slave_in_down vss {0.15f*cscale*wscale}
Cw_out3_slave_keep_up out3_slave_keep_up vss {0.15f*cscale*wscale}
Cw_out3_slave_keep_down out3_slave_keep_down vss {0.15f*cscale*wscale}
.ends demux14
