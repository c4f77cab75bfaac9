* pi: 64-code phase interpolator, blending between 45-degree pre-interpolated phases

* static master-slave flop, takes d on the rising edge of ck
.subckt pi_flop d ck ckb q qb vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* master, open while ck is low
Nmn d ckb m vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmp d ck m vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmap mb m vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nman mb m vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmfp mf mb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmfn mf mb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmkn mf ck m vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmkp mf ckb m vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* slave, open while ck is high
* 2 fins on the slave path: clock to q near 15 ps at tt, well inside the half period the next stage waits
Nsn mb ck s vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nsp mb ckb s vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqp q s vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqn q s vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nskn qb ckb s vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nskp qb ck s vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* wire loads
Cw_m m vss {0.15f*cscale*wscale}
Cw_mb mb vss {0.15f*cscale*wscale}
Cw_mf mf vss {0.15f*cscale*wscale}
Cw_s s vss {0.15f*cscale*wscale}
.ends pi_flop

* static latch, transparent while en is high
.subckt pi_latch d en enb q qb vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

Npn d en x vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Npp d enb x vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* slvt, 2 fins: the unit selects change within 15 ps of the strobe, inside the quiet window
Nqbp qb x vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqbn qb x vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqp q qb vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nqn q qb vss vss nmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nkn q enb x vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkp q en x vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* wire loads
Cw_x x vss {0.15f*cscale*wscale}
.ends pi_latch

* pre-interpolation stage: two inverters into one slow node, then a driver
* With a and b tied it delays one phase, with a and b a quarter period apart it gives the phase between.
.subckt pi_mid a b y vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* 2 fins, slvt pull-up: the node swings rail to rail at ss with rise and fall close at tt and ff
Nap x a vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nan x a vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nbp x b vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nbn x b vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
* 3f: the node is still moving when the second input switches, so the mid phase lands near half way
Cx x vss {3f*cscale}
* 6 fins: 16 unit inputs on the phase net
Nyp y x vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nyn y x vss vss nmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}

* wire loads
Cw_x x vss {0.15f*cscale*wscale}
.ends pi_mid

* blending unit: one tri-state inverter for each of the three phase nets, one enabled at a time
* Every unit loads the three nets the same at any code, so the net edges do not move with the code.
.subckt pi_unit e m o se seb sm smb so sob y vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* 1 fin, slvt pull-up: rise and fall of blend within 2 ps of each other at tt
Nedn e_n e vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nesn y se e_n vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nedp e_p e vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nesp y seb e_p vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmdn m_n m vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmsn y sm m_n vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmdp m_p m vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nmsp y smb m_p vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nodn o_n o vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nosn y so o_n vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nodp o_p o vdd vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nosp y sob o_p vdd pmos_slvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* wire loads
Cw_e_n e_n vss {0.15f*cscale*wscale}
Cw_e_p e_p vss {0.15f*cscale*wscale}
Cw_m_n m_n vss {0.15f*cscale*wscale}
Cw_m_p m_p vss {0.15f*cscale*wscale}
Cw_o_n o_n vss {0.15f*cscale*wscale}
Cw_o_p o_p vss {0.15f*cscale*wscale}
.ends pi_unit

* The code is taken in two stages. The flops take the whole bus on the interpolator's own output, the
* domain the bus is launched from. The latches then pass it to the unit selects on a strobe from the input
* phases, chosen by the quadrant, so the units change only while all three phase nets agree. The even net
* carries ck0 or ck180 and the odd net ck90 or ck270, and a net changes phase only while no unit uses it.
.subckt pi ck0 ck90 ck180 ck270 q0 q1 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ qr0 qr1 wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 out vdd vss
.param ajfin=9.18e-16 pjfin=1.22e-7

* input buffers
* 3 fins: one phase-net mux each, under 1 fF on every bench phase
Nib0p ckb0 ck0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib0n ckb0 ck0 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib90p ckb90 ck90 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib90n ckb90 ck90 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib180p ckb180 ck180 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib180n ckb180 ck180 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib270p ckb270 ck270 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nib270n ckb270 ck270 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
* a second set for the strobe mux, so the selected phase sees no extra load
Nis0p cks0 ck0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis0n cks0 ck0 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis90p cks90 ck90 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis90n cks90 ck90 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis180p cks180 ck180 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis180n cks180 ck180 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis270p cks270 ck270 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nis270n cks270 ck270 vss vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* phase nets
* 3 fins: the pass gates set no more than 2 ps of the net edge
Nxe0n ckb0 eselb evenb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxe0p ckb0 esel evenb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxe180n ckb180 esel evenb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxe180p ckb180 eselb evenb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxo90n ckb90 oselb oddb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxo90p ckb90 osel oddb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxo270n ckb270 osel oddb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxo270p ckb270 oselb oddb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
* 4 fins: three pre-interpolation inputs on each net
Ndep even evenb vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nden even evenb vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ndop odd oddb vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ndon odd oddb vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* pre-interpolated phases
* start, mid and end nets of the quadrant, each with the same delay
Xmide even even pe vdd vss pi_mid
Xmidm even odd pm vdd vss pi_mid
Xmido odd odd po vdd vss pi_mid

* units
* Pair i of units sits on the start net below code 2i+1 of the quadrant, on the mid net up to code 2i+8
* and on the end net above it, so each code moves two of sixteen units one eighth of a quadrant.
Xu0 pe pm po se0 se0b sm0 sm0b so0 so0b blend vdd vss pi_unit
Xu1 pe pm po se0 se0b sm0 sm0b so0 so0b blend vdd vss pi_unit
Xu2 pe pm po se1 se1b sm1 sm1b so1 so1b blend vdd vss pi_unit
Xu3 pe pm po se1 se1b sm1 sm1b so1 so1b blend vdd vss pi_unit
Xu4 pe pm po se2 se2b sm2 sm2b so2 so2b blend vdd vss pi_unit
Xu5 pe pm po se2 se2b sm2 sm2b so2 so2b blend vdd vss pi_unit
Xu6 pe pm po se3 se3b sm3 sm3b so3 so3b blend vdd vss pi_unit
Xu7 pe pm po se3 se3b sm3 sm3b so3 so3b blend vdd vss pi_unit
Xu8 pe pm po se4 se4b sm4 sm4b so4 so4b blend vdd vss pi_unit
Xu9 pe pm po se4 se4b sm4 sm4b so4 so4b blend vdd vss pi_unit
Xu10 pe pm po se5 se5b sm5 sm5b so5 so5b blend vdd vss pi_unit
Xu11 pe pm po se5 se5b sm5 sm5b so5 so5b blend vdd vss pi_unit
Xu12 pe pm po se6 se6b sm6 sm6b so6 so6b blend vdd vss pi_unit
Xu13 pe pm po se6 se6b sm6 sm6b so6 so6b blend vdd vss pi_unit
Xu14 pe pm po se7 se7b sm7 sm7b so7 so7b blend vdd vss pi_unit
Xu15 pe pm po se7 se7b sm7 sm7b so7 so7b blend vdd vss pi_unit
* 5f on blend: its edge spans the 15.6 ps between neighbouring nets, so codes between them blend evenly
Cblend blend vss {5f*cscale}

* restore
* 2, 4 and 8 fins: taper into the clkbuf input
Nr1p r1 blend vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nr1n r1 blend vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nr3p out r2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nr3n out r2 vss vss nmos_lvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}

* capture clock
* Four 1-fin inverters delay the capture about 20 ps, so the first stage changes while the strobe is
* low at every code of the quadrant, clear of the second stage's edges.
Nkd0p kd0 r2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd0n kd0 r2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd1p kd1 kd0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd1n kd1 kd0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd2p kd2 kd1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd2n kd2 kd1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd3p kd3 kd2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nkd3n kd3 kd2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* 6 fins: 18 flops on each phase
Nkap ack kd3 vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nkan ack kd3 vss vss nmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nkbp ackb ack vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nkbn ackb ack vss vss nmos_lvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}

* strobe
* The end phase of the quadrant, through the same input, mux and driver as the nets but without the
* pre-interpolation delay, so the strobe leads the end net by about 12 ps and the latches' own delay
* puts the unit changes mid-way through the quiet window.
Nxs0n cks0 st3 strobeb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs0p cks0 st3b strobeb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs90n cks90 st0 strobeb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs90p cks90 st0b strobeb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs180n cks180 st1 strobeb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs180p cks180 st1b strobeb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs270n cks270 st2 strobeb vss nmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nxs270p cks270 st2b strobeb vdd pmos_lvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ndsp strobe0 strobeb vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ndsn strobe0 strobeb vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
* one pre-interpolation input of load, as on the nets
Ndsdp strobe_load strobe0 vdd vdd pmos_slvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndsdn strobe_load strobe0 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
* 4 then 16 fins, then 12: 45 latch clocks on each phase
Nsap strobe1 strobe0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nsan strobe1 strobe0 vss vss nmos_lvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nsbp sy strobe1 vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}
Nsbn sy strobe1 vss vss nmos_lvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}
Nkcp syb sy vdd vdd pmos_lvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}
Nkcn syb sy vss vss nmos_lvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}

* first stage, on the interpolator's output
Xfa_q0 q0 ack ackb qr0 qr0b vdd vss pi_flop
Xfa_q1 q1 ack ackb qr1 qr1b vdd vss pi_flop
Xfa_w0 w0 ack ackb wr0 wr0b vdd vss pi_flop
Xfa_w1 w1 ack ackb wr1 wr1b vdd vss pi_flop
Xfa_w2 w2 ack ackb wr2 wr2b vdd vss pi_flop
Xfa_w3 w3 ack ackb wr3 wr3b vdd vss pi_flop
Xfa_w4 w4 ack ackb wr4 wr4b vdd vss pi_flop
Xfa_w5 w5 ack ackb wr5 wr5b vdd vss pi_flop
Xfa_w6 w6 ack ackb wr6 wr6b vdd vss pi_flop
Xfa_w7 w7 ack ackb wr7 wr7b vdd vss pi_flop
Xfa_w8 w8 ack ackb wr8 wr8b vdd vss pi_flop
Xfa_w9 w9 ack ackb wr9 wr9b vdd vss pi_flop
Xfa_w10 w10 ack ackb wr10 wr10b vdd vss pi_flop
Xfa_w11 w11 ack ackb wr11 wr11b vdd vss pi_flop
Xfa_w12 w12 ack ackb wr12 wr12b vdd vss pi_flop
Xfa_w13 w13 ack ackb wr13 wr13b vdd vss pi_flop
Xfa_w14 w14 ack ackb wr14 wr14b vdd vss pi_flop
Xfa_w15 w15 ack ackb wr15 wr15b vdd vss pi_flop

* second stage, open while the strobe is high
Xlb_q0 qr0 sy syb q0s q0sb vdd vss pi_latch
Xlb_q1 qr1 sy syb q1s q1sb vdd vss pi_latch
Xlb_w0 wr0 sy syb w0s w0sb vdd vss pi_latch
Xlb_w1 wr1 sy syb w1s w1sb vdd vss pi_latch
Xlb_w2 wr2 sy syb w2s w2sb vdd vss pi_latch
Xlb_w3 wr3 sy syb w3s w3sb vdd vss pi_latch
Xlb_w4 wr4 sy syb w4s w4sb vdd vss pi_latch
Xlb_w5 wr5 sy syb w5s w5sb vdd vss pi_latch
Xlb_w6 wr6 sy syb w6s w6sb vdd vss pi_latch
Xlb_w7 wr7 sy syb w7s w7sb vdd vss pi_latch
Xlb_w8 wr8 sy syb w8s w8sb vdd vss pi_latch
Xlb_w9 wr9 sy syb w9s w9sb vdd vss pi_latch
Xlb_w10 wr10 sy syb w10s w10sb vdd vss pi_latch
Xlb_w11 wr11 sy syb w11s w11sb vdd vss pi_latch
Xlb_w12 wr12 sy syb w12s w12sb vdd vss pi_latch
Xlb_w13 wr13 sy syb w13s w13sb vdd vss pi_latch
Xlb_w14 wr14 sy syb w14s w14sb vdd vss pi_latch
Xlb_w15 wr15 sy syb w15s w15sb vdd vss pi_latch

* unit decode
* mid: w(i) and not w(i+8); start and end swap between even and odd nets with q0
Ndm0p1 dm0_x w0sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm0p2 dm0 w8s dm0_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm0n1 dm0 w0sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm0n2 dm0 w8s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde0an w8s q0s de0 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde0ap w8s q0sb de0 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde0bn w0sb q0sb de0 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde0bp w0sb q0s de0 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo0an w0sb q0s do0 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo0ap w0sb q0sb do0 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo0bn w8s q0sb do0 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo0bp w8s q0s do0 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm1p1 dm1_x w1sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm1p2 dm1 w9s dm1_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm1n1 dm1 w1sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm1n2 dm1 w9s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde1an w9s q0s de1 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde1ap w9s q0sb de1 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde1bn w1sb q0sb de1 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde1bp w1sb q0s de1 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo1an w1sb q0s do1 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo1ap w1sb q0sb do1 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo1bn w9s q0sb do1 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo1bp w9s q0s do1 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm2p1 dm2_x w2sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm2p2 dm2 w10s dm2_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm2n1 dm2 w2sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm2n2 dm2 w10s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde2an w10s q0s de2 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde2ap w10s q0sb de2 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde2bn w2sb q0sb de2 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde2bp w2sb q0s de2 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo2an w2sb q0s do2 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo2ap w2sb q0sb do2 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo2bn w10s q0sb do2 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo2bp w10s q0s do2 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm3p1 dm3_x w3sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm3p2 dm3 w11s dm3_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm3n1 dm3 w3sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm3n2 dm3 w11s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde3an w11s q0s de3 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde3ap w11s q0sb de3 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde3bn w3sb q0sb de3 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde3bp w3sb q0s de3 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo3an w3sb q0s do3 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo3ap w3sb q0sb do3 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo3bn w11s q0sb do3 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo3bp w11s q0s do3 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm4p1 dm4_x w4sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm4p2 dm4 w12s dm4_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm4n1 dm4 w4sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm4n2 dm4 w12s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde4an w12s q0s de4 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde4ap w12s q0sb de4 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde4bn w4sb q0sb de4 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde4bp w4sb q0s de4 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo4an w4sb q0s do4 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo4ap w4sb q0sb do4 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo4bn w12s q0sb do4 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo4bp w12s q0s do4 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm5p1 dm5_x w5sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm5p2 dm5 w13s dm5_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm5n1 dm5 w5sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm5n2 dm5 w13s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde5an w13s q0s de5 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde5ap w13s q0sb de5 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde5bn w5sb q0sb de5 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde5bp w5sb q0s de5 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo5an w5sb q0s do5 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo5ap w5sb q0sb do5 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo5bn w13s q0sb do5 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo5bp w13s q0s do5 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm6p1 dm6_x w6sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm6p2 dm6 w14s dm6_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm6n1 dm6 w6sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm6n2 dm6 w14s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde6an w14s q0s de6 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde6ap w14s q0sb de6 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde6bn w6sb q0sb de6 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde6bp w6sb q0s de6 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo6an w6sb q0s do6 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo6ap w6sb q0sb do6 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo6bn w14s q0sb do6 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo6bp w14s q0s do6 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm7p1 dm7_x w7sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm7p2 dm7 w15s dm7_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndm7n1 dm7 w7sb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndm7n2 dm7 w15s vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde7an w15s q0s de7 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde7ap w15s q0sb de7 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde7bn w7sb q0sb de7 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nde7bp w7sb q0s de7 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo7an w7sb q0s do7 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo7ap w7sb q0sb do7 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo7bn w15s q0sb do7 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndo7bp w15s q0s do7 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* unit selects, open while the strobe is low
Xle0 de0 syb sy se0 se0b vdd vss pi_latch
Xlm0 dm0 syb sy sm0 sm0b vdd vss pi_latch
Xlo0 do0 syb sy so0 so0b vdd vss pi_latch
Xle1 de1 syb sy se1 se1b vdd vss pi_latch
Xlm1 dm1 syb sy sm1 sm1b vdd vss pi_latch
Xlo1 do1 syb sy so1 so1b vdd vss pi_latch
Xle2 de2 syb sy se2 se2b vdd vss pi_latch
Xlm2 dm2 syb sy sm2 sm2b vdd vss pi_latch
Xlo2 do2 syb sy so2 so2b vdd vss pi_latch
Xle3 de3 syb sy se3 se3b vdd vss pi_latch
Xlm3 dm3 syb sy sm3 sm3b vdd vss pi_latch
Xlo3 do3 syb sy so3 so3b vdd vss pi_latch
Xle4 de4 syb sy se4 se4b vdd vss pi_latch
Xlm4 dm4 syb sy sm4 sm4b vdd vss pi_latch
Xlo4 do4 syb sy so4 so4b vdd vss pi_latch
Xle5 de5 syb sy se5 se5b vdd vss pi_latch
Xlm5 dm5 syb sy sm5 sm5b vdd vss pi_latch
Xlo5 do5 syb sy so5 so5b vdd vss pi_latch
Xle6 de6 syb sy se6 se6b vdd vss pi_latch
Xlm6 dm6 syb sy sm6 sm6b vdd vss pi_latch
Xlo6 do6 syb sy so6 so6b vdd vss pi_latch
Xle7 de7 syb sy se7 se7b vdd vss pi_latch
Xlm7 dm7 syb sy sm7 sm7b vdd vss pi_latch
Xlo7 do7 syb sy so7 so7b vdd vss pi_latch
Xlq0 q0s syb sy q0c q0cb vdd vss pi_latch
Xlq1 q1s syb sy q1c q1cb vdd vss pi_latch
Xlw0 w0s syb sy w0c w0cb vdd vss pi_latch

* strobe select
* The quadrant of the second stage picks the strobe, unless that code is a quadrant's first, in which
* case the selects keep theirs. A step down from a boundary then strobes in the new quadrant, and a step
* up to one in the old. The mux only changes while its old and new phases agree, so it makes no edge.
Nsqa0n q0s w0s sq0 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqa0p q0s w0sb sq0 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqc0n q0c w0sb sq0 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqc0p q0c w0s sq0 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqa1n q1s w0s sq1 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqa1p q1s w0sb sq1 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqc1n q1c w0sb sq1 vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsqc1p q1c w0s sq1 vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsq0ip sq0b sq0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsq0in sq0b sq0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsq1ip sq1b sq1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nsq1in sq1b sq1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst0p1 st0_x sq1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst0p2 st0 sq0 st0_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst0n1 st0 sq1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst0n2 st0 sq0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst1p1 st1_x sq1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst1p2 st1 sq0b st1_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst1n1 st1 sq1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst1n2 st1 sq0b vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst2p1 st2_x sq1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst2p2 st2 sq0 st2_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst2n1 st2 sq1b vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst2n2 st2 sq0 vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst3p1 st3_x sq1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst3p2 st3 sq0b st3_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst3n1 st3 sq1b vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst3n2 st3 sq0b vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nst0ip st0b st0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst0in st0b st0 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst1ip st1b st1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst1in st1b st1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst2ip st2b st2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst2in st2b st2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst3ip st3b st3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nst3in st3b st3 vss vss nmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* phase net selects
* A net's select latch opens while the strobe is high and the unit selects leave the net unused (the
* even net at an odd quadrant's first code, the odd net at an even quadrant's first code), or when the
* select disagrees with the unit selects' quadrant, which only happens after power-up.
Neip1 eidle_x q0cb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Neip2 eidle w0c eidle_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nein1 eidle q0cb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nein2 eidle w0c vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Noip1 oidle_x q0c vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Noip2 oidle w0c oidle_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Noin1 oidle q0c vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Noin2 oidle w0c vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nrqan q0cb q1c ereq vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nrqap q0cb q1cb ereq vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nrqbn q0c q1cb ereq vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nrqbp q0c q1c ereq vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nrqip ereqb ereq vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nrqin ereqb ereq vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Neman ereqb esel emis vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nemap ereqb eselb emis vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nembn ereq eselb emis vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nembp ereq esel emis vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Noman q1cb osel omis vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nomap q1cb oselb omis vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nombn q1c oselb omis vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nombp q1c osel omis vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Necp1 econdb_x eidle vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Necp2 econdb emis econdb_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Necn1 econdb eidle vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Necn2 econdb emis vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nocp1 ocondb_x oidle vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nocp2 ocondb omis ocondb_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nocn1 ocondb oidle vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nocn2 ocondb omis vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Neop1 eopen_x syb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Neop2 eopen econdb eopen_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Neon1 eopen syb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Neon2 eopen econdb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Neoip eopenb eopen vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Neoin eopenb eopen vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Noop1 oopen_x syb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Noop2 oopen ocondb oopen_x vdd pmos_lvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Noon1 oopen syb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Noon2 oopen ocondb vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nooip oopenb oopen vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nooin oopenb oopen vss vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* the even net carries ck180 in quadrants 1 and 2, the odd net ck270 in quadrants 2 and 3
Nxan qr0b qr1 xq vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxap qr0b qr1b xq vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxbn qr0 qr1b xq vss nmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxbp qr0 qr1 xq vdd pmos_lvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Xle xq eopen eopenb esel eselb vdd vss pi_latch
Xlo qr1 oopen oopenb osel oselb vdd vss pi_latch

* wire loads
Cw_ckb0 ckb0 vss {0.15f*cscale*wscale}
Cw_ckb90 ckb90 vss {0.15f*cscale*wscale}
Cw_ckb180 ckb180 vss {0.15f*cscale*wscale}
Cw_ckb270 ckb270 vss {0.15f*cscale*wscale}
Cw_cks0 cks0 vss {0.15f*cscale*wscale}
Cw_cks90 cks90 vss {0.15f*cscale*wscale}
Cw_cks180 cks180 vss {0.15f*cscale*wscale}
Cw_cks270 cks270 vss {0.15f*cscale*wscale}
Cw_evenb evenb vss {0.15f*cscale*wscale}
Cw_oddb oddb vss {0.15f*cscale*wscale}
Cw_even even vss {0.15f*cscale*wscale}
Cw_odd odd vss {0.15f*cscale*wscale}
Cw_pe pe vss {0.15f*cscale*wscale}
Cw_pm pm vss {0.15f*cscale*wscale}
Cw_po po vss {0.15f*cscale*wscale}
Cw_r1 r1 vss {0.15f*cscale*wscale}
Cw_r2 r2 vss {0.15f*cscale*wscale}
Cw_kd0 kd0 vss {0.15f*cscale*wscale}
Cw_kd1 kd1 vss {0.15f*cscale*wscale}
Cw_kd2 kd2 vss {0.15f*cscale*wscale}
Cw_kd3 kd3 vss {0.15f*cscale*wscale}
Cw_ack ack vss {0.15f*cscale*wscale}
Cw_ackb ackb vss {0.15f*cscale*wscale}
Cw_strobeb strobeb vss {0.15f*cscale*wscale}
Cw_strobe0 strobe0 vss {0.15f*cscale*wscale}
Cw_strobe_load strobe_load vss {0.15f*cscale*wscale}
Cw_strobe1 strobe1 vss {0.15f*cscale*wscale}
Cw_sy sy vss {0.15f*cscale*wscale}
Cw_syb syb vss {0.15f*cscale*wscale}
Cw_qr0b qr0b vss {0.15f*cscale*wscale}
Cw_qr1b qr1b vss {0.15f*cscale*wscale}
Cw_wr0b wr0b vss {0.15f*cscale*wscale}
Cw_wr1b wr1b vss {0.15f*cscale*wscale}
Cw_wr2b wr2b vss {0.15f*cscale*wscale}
Cw_wr3b wr3b vss {0.15f*cscale*wscale}
Cw_wr4b wr4b vss {0.15f*cscale*wscale}
Cw_wr5b wr5b vss {0.15f*cscale*wscale}
Cw_wr6b wr6b vss {0.15f*cscale*wscale}
Cw_wr7b wr7b vss {0.15f*cscale*wscale}
Cw_wr8b wr8b vss {0.15f*cscale*wscale}
Cw_wr9b wr9b vss {0.15f*cscale*wscale}
Cw_wr10b wr10b vss {0.15f*cscale*wscale}
Cw_wr11b wr11b vss {0.15f*cscale*wscale}
Cw_wr12b wr12b vss {0.15f*cscale*wscale}
Cw_wr13b wr13b vss {0.15f*cscale*wscale}
Cw_wr14b wr14b vss {0.15f*cscale*wscale}
Cw_wr15b wr15b vss {0.15f*cscale*wscale}
Cw_q0s q0s vss {0.15f*cscale*wscale}
Cw_q1s q1s vss {0.15f*cscale*wscale}
Cw_w0s w0s vss {0.15f*cscale*wscale}
Cw_w1s w1s vss {0.15f*cscale*wscale}
Cw_w2s w2s vss {0.15f*cscale*wscale}
Cw_w3s w3s vss {0.15f*cscale*wscale}
Cw_w4s w4s vss {0.15f*cscale*wscale}
Cw_w5s w5s vss {0.15f*cscale*wscale}
Cw_w6s w6s vss {0.15f*cscale*wscale}
Cw_w7s w7s vss {0.15f*cscale*wscale}
Cw_w8s w8s vss {0.15f*cscale*wscale}
Cw_w9s w9s vss {0.15f*cscale*wscale}
Cw_w10s w10s vss {0.15f*cscale*wscale}
Cw_w11s w11s vss {0.15f*cscale*wscale}
Cw_w12s w12s vss {0.15f*cscale*wscale}
Cw_w13s w13s vss {0.15f*cscale*wscale}
Cw_w14s w14s vss {0.15f*cscale*wscale}
Cw_w15s w15s vss {0.15f*cscale*wscale}
Cw_q0sb q0sb vss {0.15f*cscale*wscale}
Cw_q1sb q1sb vss {0.15f*cscale*wscale}
Cw_w0sb w0sb vss {0.15f*cscale*wscale}
Cw_w1sb w1sb vss {0.15f*cscale*wscale}
Cw_w2sb w2sb vss {0.15f*cscale*wscale}
Cw_w3sb w3sb vss {0.15f*cscale*wscale}
Cw_w4sb w4sb vss {0.15f*cscale*wscale}
Cw_w5sb w5sb vss {0.15f*cscale*wscale}
Cw_w6sb w6sb vss {0.15f*cscale*wscale}
Cw_w7sb w7sb vss {0.15f*cscale*wscale}
Cw_w8sb w8sb vss {0.15f*cscale*wscale}
Cw_w9sb w9sb vss {0.15f*cscale*wscale}
Cw_w10sb w10sb vss {0.15f*cscale*wscale}
Cw_w11sb w11sb vss {0.15f*cscale*wscale}
Cw_w12sb w12sb vss {0.15f*cscale*wscale}
Cw_w13sb w13sb vss {0.15f*cscale*wscale}
Cw_w14sb w14sb vss {0.15f*cscale*wscale}
Cw_w15sb w15sb vss {0.15f*cscale*wscale}
Cw_dm0 dm0 vss {0.15f*cscale*wscale}
Cw_dm0_x dm0_x vss {0.15f*cscale*wscale}
Cw_de0 de0 vss {0.15f*cscale*wscale}
Cw_do0 do0 vss {0.15f*cscale*wscale}
Cw_se0 se0 vss {0.15f*cscale*wscale}
Cw_se0b se0b vss {0.15f*cscale*wscale}
Cw_sm0 sm0 vss {0.15f*cscale*wscale}
Cw_sm0b sm0b vss {0.15f*cscale*wscale}
Cw_so0 so0 vss {0.15f*cscale*wscale}
Cw_so0b so0b vss {0.15f*cscale*wscale}
Cw_dm1 dm1 vss {0.15f*cscale*wscale}
Cw_dm1_x dm1_x vss {0.15f*cscale*wscale}
Cw_de1 de1 vss {0.15f*cscale*wscale}
Cw_do1 do1 vss {0.15f*cscale*wscale}
Cw_se1 se1 vss {0.15f*cscale*wscale}
Cw_se1b se1b vss {0.15f*cscale*wscale}
Cw_sm1 sm1 vss {0.15f*cscale*wscale}
Cw_sm1b sm1b vss {0.15f*cscale*wscale}
Cw_so1 so1 vss {0.15f*cscale*wscale}
Cw_so1b so1b vss {0.15f*cscale*wscale}
Cw_dm2 dm2 vss {0.15f*cscale*wscale}
Cw_dm2_x dm2_x vss {0.15f*cscale*wscale}
Cw_de2 de2 vss {0.15f*cscale*wscale}
Cw_do2 do2 vss {0.15f*cscale*wscale}
Cw_se2 se2 vss {0.15f*cscale*wscale}
Cw_se2b se2b vss {0.15f*cscale*wscale}
Cw_sm2 sm2 vss {0.15f*cscale*wscale}
Cw_sm2b sm2b vss {0.15f*cscale*wscale}
Cw_so2 so2 vss {0.15f*cscale*wscale}
Cw_so2b so2b vss {0.15f*cscale*wscale}
Cw_dm3 dm3 vss {0.15f*cscale*wscale}
Cw_dm3_x dm3_x vss {0.15f*cscale*wscale}
Cw_de3 de3 vss {0.15f*cscale*wscale}
Cw_do3 do3 vss {0.15f*cscale*wscale}
Cw_se3 se3 vss {0.15f*cscale*wscale}
Cw_se3b se3b vss {0.15f*cscale*wscale}
Cw_sm3 sm3 vss {0.15f*cscale*wscale}
Cw_sm3b sm3b vss {0.15f*cscale*wscale}
Cw_so3 so3 vss {0.15f*cscale*wscale}
Cw_so3b so3b vss {0.15f*cscale*wscale}
Cw_dm4 dm4 vss {0.15f*cscale*wscale}
Cw_dm4_x dm4_x vss {0.15f*cscale*wscale}
Cw_de4 de4 vss {0.15f*cscale*wscale}
Cw_do4 do4 vss {0.15f*cscale*wscale}
Cw_se4 se4 vss {0.15f*cscale*wscale}
Cw_se4b se4b vss {0.15f*cscale*wscale}
Cw_sm4 sm4 vss {0.15f*cscale*wscale}
Cw_sm4b sm4b vss {0.15f*cscale*wscale}
Cw_so4 so4 vss {0.15f*cscale*wscale}
Cw_so4b so4b vss {0.15f*cscale*wscale}
Cw_dm5 dm5 vss {0.15f*cscale*wscale}
Cw_dm5_x dm5_x vss {0.15f*cscale*wscale}
Cw_de5 de5 vss {0.15f*cscale*wscale}
Cw_do5 do5 vss {0.15f*cscale*wscale}
Cw_se5 se5 vss {0.15f*cscale*wscale}
Cw_se5b se5b vss {0.15f*cscale*wscale}
Cw_sm5 sm5 vss {0.15f*cscale*wscale}
Cw_sm5b sm5b vss {0.15f*cscale*wscale}
Cw_so5 so5 vss {0.15f*cscale*wscale}
Cw_so5b so5b vss {0.15f*cscale*wscale}
Cw_dm6 dm6 vss {0.15f*cscale*wscale}
Cw_dm6_x dm6_x vss {0.15f*cscale*wscale}
Cw_de6 de6 vss {0.15f*cscale*wscale}
Cw_do6 do6 vss {0.15f*cscale*wscale}
Cw_se6 se6 vss {0.15f*cscale*wscale}
Cw_se6b se6b vss {0.15f*cscale*wscale}
Cw_sm6 sm6 vss {0.15f*cscale*wscale}
Cw_sm6b sm6b vss {0.15f*cscale*wscale}
Cw_so6 so6 vss {0.15f*cscale*wscale}
Cw_so6b so6b vss {0.15f*cscale*wscale}
Cw_dm7 dm7 vss {0.15f*cscale*wscale}
Cw_dm7_x dm7_x vss {0.15f*cscale*wscale}
Cw_de7 de7 vss {0.15f*cscale*wscale}
Cw_do7 do7 vss {0.15f*cscale*wscale}
Cw_se7 se7 vss {0.15f*cscale*wscale}
Cw_se7b se7b vss {0.15f*cscale*wscale}
Cw_sm7 sm7 vss {0.15f*cscale*wscale}
Cw_sm7b sm7b vss {0.15f*cscale*wscale}
Cw_so7 so7 vss {0.15f*cscale*wscale}
Cw_so7b so7b vss {0.15f*cscale*wscale}
Cw_q0c q0c vss {0.15f*cscale*wscale}
Cw_q0cb q0cb vss {0.15f*cscale*wscale}
Cw_q1c q1c vss {0.15f*cscale*wscale}
Cw_q1cb q1cb vss {0.15f*cscale*wscale}
Cw_w0c w0c vss {0.15f*cscale*wscale}
Cw_w0cb w0cb vss {0.15f*cscale*wscale}
Cw_sq0 sq0 vss {0.15f*cscale*wscale}
Cw_sq1 sq1 vss {0.15f*cscale*wscale}
Cw_sq0b sq0b vss {0.15f*cscale*wscale}
Cw_sq1b sq1b vss {0.15f*cscale*wscale}
Cw_st0 st0 vss {0.15f*cscale*wscale}
Cw_st1 st1 vss {0.15f*cscale*wscale}
Cw_st2 st2 vss {0.15f*cscale*wscale}
Cw_st3 st3 vss {0.15f*cscale*wscale}
Cw_st0_x st0_x vss {0.15f*cscale*wscale}
Cw_st1_x st1_x vss {0.15f*cscale*wscale}
Cw_st2_x st2_x vss {0.15f*cscale*wscale}
Cw_st3_x st3_x vss {0.15f*cscale*wscale}
Cw_st0b st0b vss {0.15f*cscale*wscale}
Cw_st1b st1b vss {0.15f*cscale*wscale}
Cw_st2b st2b vss {0.15f*cscale*wscale}
Cw_st3b st3b vss {0.15f*cscale*wscale}
Cw_eidle eidle vss {0.15f*cscale*wscale}
Cw_eidle_x eidle_x vss {0.15f*cscale*wscale}
Cw_oidle oidle vss {0.15f*cscale*wscale}
Cw_oidle_x oidle_x vss {0.15f*cscale*wscale}
Cw_ereq ereq vss {0.15f*cscale*wscale}
Cw_ereqb ereqb vss {0.15f*cscale*wscale}
Cw_emis emis vss {0.15f*cscale*wscale}
Cw_omis omis vss {0.15f*cscale*wscale}
Cw_econdb econdb vss {0.15f*cscale*wscale}
Cw_econdb_x econdb_x vss {0.15f*cscale*wscale}
Cw_ocondb ocondb vss {0.15f*cscale*wscale}
Cw_ocondb_x ocondb_x vss {0.15f*cscale*wscale}
Cw_eopen eopen vss {0.15f*cscale*wscale}
Cw_eopen_x eopen_x vss {0.15f*cscale*wscale}
Cw_eopenb eopenb vss {0.15f*cscale*wscale}
Cw_oopen oopen vss {0.15f*cscale*wscale}
Cw_oopen_x oopen_x vss {0.15f*cscale*wscale}
Cw_oopenb oopenb vss {0.15f*cscale*wscale}
Cw_xq xq vss {0.15f*cscale*wscale}
Cw_esel esel vss {0.15f*cscale*wscale}
Cw_eselb eselb vss {0.15f*cscale*wscale}
Cw_osel osel vss {0.15f*cscale*wscale}
Cw_oselb oselb vss {0.15f*cscale*wscale}
.ends pi
