* clkbuf: sampling clock that rises with its own interpolator copy and falls with the other
.subckt clkbuf in inb out vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* Only the rising edges of the two copies are used, half a period apart, so the duty cycle is set by
* their spacing and not by the interpolator's own duty, which runs 53 to 59 % over codes and corners and up to
* 67 % at ss with doubled wires.

* set pulse on the rising edge of in
* three 1-fin inverters: a pulse near 15 ps at tt, long enough to flip the output node at ss
* slvt pull-up on the last one only: at ss in stays low for only about 40 ps, and a chain that has not
* recovered by the next rising edge makes the set delay follow the previous low time. A fully recovered
* chain left the blend node's own memory of the previous code uncorrected, so codes were lost again.
Nad0p ad0 in vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nad0n ad0 in vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nad1p ad1 ad0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nad1n ad1 ad0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nad2p ad2 ad1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nad2n ad2 ad1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Napn1 apb_x in vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Napn2 apb ad2 apb_x vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Napp1 apb in vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Napp2 apb ad2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* reset pulse on the rising edge of inb
* the same chain, slvt pull-up on the last inverter
Nbd0p bd0 inb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nbd0n bd0 inb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nbd1p bd1 bd0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nbd1n bd1 bd0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nbd2p bd2 bd1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nbd2n bd2 bd1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* 3 fins: this pulse also has the inverter below to drive, and with 2 fins clk stayed high for 53.8 % at ss
* with doubled wires
Nbpn1 bpb_x inb vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbpn2 bpb bd2 bpb_x vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbpp1 bpb inb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nbpp2 bpb bd2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* slvt, 2 fins: the reset path's extra inverter kept short
Nbpip bp bpb vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nbpin bp bpb vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* output node
* 8 fins up, 12 fins down: the set and reset paths within 2 ps of each other, duty 51.4 to 51.6 % at tt, ss and ff
Nyp y apb vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nyn y bp vss vss nmos_lvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}

* keeper
* 1 fin: holds the node between pulses and loses to either pull device
Nk1p yb y vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nk1n yb y vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nk2p y yb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nk2n y yb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* driver
* 4 then 16 fins: two slicer tails, the divider and the demux latches with an edge near 10 ps
No1p o1 y vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
No1n o1 y vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
No2p out o1 vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}
No2n out o1 vss vss nmos_lvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}

* wire loads
Cw_ad0 ad0 vss {0.15f*cscale*wscale}
Cw_ad1 ad1 vss {0.15f*cscale*wscale}
Cw_ad2 ad2 vss {0.15f*cscale*wscale}
Cw_apb apb vss {0.15f*cscale*wscale}
Cw_apb_x apb_x vss {0.15f*cscale*wscale}
Cw_bd0 bd0 vss {0.15f*cscale*wscale}
Cw_bd1 bd1 vss {0.15f*cscale*wscale}
Cw_bd2 bd2 vss {0.15f*cscale*wscale}
Cw_bpb bpb vss {0.15f*cscale*wscale}
Cw_bpb_x bpb_x vss {0.15f*cscale*wscale}
Cw_bp bp vss {0.15f*cscale*wscale}
Cw_y y vss {0.15f*cscale*wscale}
Cw_yb yb vss {0.15f*cscale*wscale}
Cw_o1 o1 vss {0.15f*cscale*wscale}
.ends clkbuf
