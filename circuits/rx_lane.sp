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
* One interpolator cell holds both copies, clk's on the phases in order and clkb's half a period round.
* The dummy error slicer gives clkb the same slicer load as clk.
xpi ck0 ck90 ck180 ck270 pq0 pq1 pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7 pw8 pw9 pw10 pw11 pw12 pw13 pw14 pw15
+ rstb piout pioutb vdd vss pi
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
