* rx_lane: receive lane top, included by the lane benches
.subckt rx_lane padp padn iref ck0 ck90 ck180 ck270 pq0 pq1
+ pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7 pw8 pw9 pw10 pw11 pw12 pw13 pw14 pw15
+ tc0 tc1 tc2 tc3 tc4 tc5 rstb
+ ev0 ev1 ev2 ev3 od0 od1 od2 od3 er0 er1 er2 er3 ck2 vdd vss

* front end
xterm padp padn vcm vdd vss rx_term
xbias iref nbias vdd vss bias
xctle padp padn slp sln nbias vdd vss ctle

* slicers
xeven slp sln clk qe qeb vdd vss slicer
xodd slp sln clkb qo qob vdd vss slicer
xerr slp sln thp thn clk qr qrb vdd vss slicer_err
xdac tc0 tc1 tc2 tc3 tc4 tc5 thp thn vdd vss thr_dac

* clocks
* The clkb copy takes the phases half a period round and its code from the clk copy's first-stage
* register. The dummy error slicer gives clkb the same slicer load as clk.
xpi ck0 ck90 ck180 ck270 pq0 pq1 pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7 pw8 pw9 pw10 pw11 pw12 pw13 pw14 pw15
+ rq0 rq1 rw0 rw1 rw2 rw3 rw4 rw5 rw6 rw7 rw8 rw9 rw10 rw11 rw12 rw13 rw14 rw15 piout vdd vss pi
xpib ck180 ck270 ck0 ck90 rq0 rq1 rw0 rw1 rw2 rw3 rw4 rw5 rw6 rw7 rw8 rw9 rw10 rw11 rw12 rw13 rw14 rw15
+ sq0 sq1 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 pioutb vdd vss pi
xclkbuf piout pioutb clk vdd vss clkbuf
xclkbufb pioutb piout clkb vdd vss clkbuf
xdummy slp sln thp thn clkb qdm qdmb vdd vss slicer_err
xdiv clk rstb ck4 ck4b ck2 vdd vss divider

* demultiplexers
xdmeven qe clk vdd ck4 ck4b ck2 ev0 ev1 ev2 ev3 vdd vss demux14
xdmodd qo clkb clkb ck4 ck4b ck2 od0 od1 od2 od3 vdd vss demux14
xdmerr qr clk vdd ck4 ck4b ck2 er0 er1 er2 er3 vdd vss demux14

* wire loads between blocks
Cw_vcm vcm vss {0.15f*cscale*wscale}
Cw_nbias nbias vss {0.15f*cscale*wscale}
Cw_slp slp vss {0.15f*cscale*wscale}
Cw_sln sln vss {0.15f*cscale*wscale}
Cw_thp thp vss {0.15f*cscale*wscale}
Cw_thn thn vss {0.15f*cscale*wscale}
Cw_piout piout vss {0.15f*cscale*wscale}
Cw_pioutb pioutb vss {0.15f*cscale*wscale}
Cw_rq0 rq0 vss {0.15f*cscale*wscale}
Cw_rq1 rq1 vss {0.15f*cscale*wscale}
Cw_rw0 rw0 vss {0.15f*cscale*wscale}
Cw_rw1 rw1 vss {0.15f*cscale*wscale}
Cw_rw2 rw2 vss {0.15f*cscale*wscale}
Cw_rw3 rw3 vss {0.15f*cscale*wscale}
Cw_rw4 rw4 vss {0.15f*cscale*wscale}
Cw_rw5 rw5 vss {0.15f*cscale*wscale}
Cw_rw6 rw6 vss {0.15f*cscale*wscale}
Cw_rw7 rw7 vss {0.15f*cscale*wscale}
Cw_rw8 rw8 vss {0.15f*cscale*wscale}
Cw_rw9 rw9 vss {0.15f*cscale*wscale}
Cw_rw10 rw10 vss {0.15f*cscale*wscale}
Cw_rw11 rw11 vss {0.15f*cscale*wscale}
Cw_rw12 rw12 vss {0.15f*cscale*wscale}
Cw_rw13 rw13 vss {0.15f*cscale*wscale}
Cw_rw14 rw14 vss {0.15f*cscale*wscale}
Cw_rw15 rw15 vss {0.15f*cscale*wscale}
Cw_sq0 sq0 vss {0.15f*cscale*wscale}
Cw_sq1 sq1 vss {0.15f*cscale*wscale}
Cw_sw0 sw0 vss {0.15f*cscale*wscale}
Cw_sw1 sw1 vss {0.15f*cscale*wscale}
Cw_sw2 sw2 vss {0.15f*cscale*wscale}
Cw_sw3 sw3 vss {0.15f*cscale*wscale}
Cw_sw4 sw4 vss {0.15f*cscale*wscale}
Cw_sw5 sw5 vss {0.15f*cscale*wscale}
Cw_sw6 sw6 vss {0.15f*cscale*wscale}
Cw_sw7 sw7 vss {0.15f*cscale*wscale}
Cw_sw8 sw8 vss {0.15f*cscale*wscale}
Cw_sw9 sw9 vss {0.15f*cscale*wscale}
Cw_sw10 sw10 vss {0.15f*cscale*wscale}
Cw_sw11 sw11 vss {0.15f*cscale*wscale}
Cw_sw12 sw12 vss {0.15f*cscale*wscale}
Cw_sw13 sw13 vss {0.15f*cscale*wscale}
Cw_sw14 sw14 vss {0.15f*cscale*wscale}
Cw_sw15 sw15 vss {0.15f*cscale*wscale}
Cw_qdm qdm vss {0.15f*cscale*wscale}
Cw_qdmb qdmb vss {0.15f*cscale*wscale}
Cw_clk clk vss {0.15f*cscale*wscale}
Cw_clkb clkb vss {0.15f*cscale*wscale}
Cw_ck4 ck4 vss {0.15f*cscale*wscale}
Cw_ck4b ck4b vss {0.15f*cscale*wscale}
Cw_qe qe vss {0.15f*cscale*wscale}
Cw_qeb qeb vss {0.15f*cscale*wscale}
Cw_qo qo vss {0.15f*cscale*wscale}
Cw_qob qob vss {0.15f*cscale*wscale}
Cw_qr qr vss {0.15f*cscale*wscale}
Cw_qrb qrb vss {0.15f*cscale*wscale}
.ends rx_lane
