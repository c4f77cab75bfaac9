* ctle: termination, bias and CTLE small-signal response

* supplies, split so supply_ma holds only the CTLE, bias and reference
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_term vdd_term 0 {vdd}
Vdd_slicer vdd_slicer 0 {vdd}

* 20 uA reference
Iref vdd_ctle iref 20u

* source, 50 ohm a leg, common mode at the rx_term fraction (14.5/21 of vdd)
Vsrc_p src_p 0 dc {vdd*14.5/21} ac 0.5
Vsrc_n src_n 0 dc {vdd*14.5/21} ac 0.5 180
Rsrc_p src_p padp 50
Rsrc_n src_n padn 50

* device under test
Xterm padp padn vcm vdd_term 0 rx_term
Xbias iref nbias vdd_ctle 0 bias
Xctle padp padn outp outn nbias vdd_ctle 0 ctle

* slicer load, as in rx_lane
* Both clocks are held high. With equal inputs the latches sit at their balance point, where the input pairs
* conduct and load the CTLE most. The error slicers' latches resolve on the threshold instead.
Vclk clk_src 0 {vdd}
Rclk clk_src clk 100
Vclkb clkb_src 0 {vdd}
Rclkb clkb_src clkb 100
Xeven outp outn clk q_even qb_even vdd_slicer 0 slicer
Xodd outp outn clkb q_odd qb_odd vdd_slicer 0 slicer
Xerr outp outn thp thn clk q_error qb_error vdd_slicer 0 slicer_err
Xdummy outp outn thp thn clkb q_dummy qb_dummy vdd_slicer 0 slicer_err

* threshold code 33, the code the logic holds at tt, through 1 kohm
Vtc0 tc0_src 0 {vdd}
Vtc1 tc1_src 0 0
Vtc2 tc2_src 0 0
Vtc3 tc3_src 0 0
Vtc4 tc4_src 0 0
Vtc5 tc5_src 0 {vdd}
Rtc0 tc0_src tc0 1k
Rtc1 tc1_src tc1 1k
Rtc2 tc2_src tc2 1k
Rtc3 tc3_src tc3 1k
Rtc4 tc4_src tc4 1k
Rtc5 tc5_src tc5 1k
Xdac tc0 tc1 tc2 tc3 tc4 tc5 thp thn vdd_slicer 0 thr_dac

* wire loads, as in rx_lane
Cw_vcm vcm 0 {0.15f*cscale*wscale}
Cw_nbias nbias 0 {0.15f*cscale*wscale}
Cw_outp outp 0 {0.15f*cscale*wscale}
Cw_outn outn 0 {0.15f*cscale*wscale}
Cw_thp thp 0 {0.15f*cscale*wscale}
Cw_thn thn 0 {0.15f*cscale*wscale}
Cw_clk clk 0 {0.15f*cscale*wscale}
Cw_clkb clkb 0 {0.15f*cscale*wscale}
Cw_qe q_even 0 {0.15f*cscale*wscale}
Cw_qeb qb_even 0 {0.15f*cscale*wscale}
Cw_qo q_odd 0 {0.15f*cscale*wscale}
Cw_qob qb_odd 0 {0.15f*cscale*wscale}
Cw_qr q_error 0 {0.15f*cscale*wscale}
Cw_qrb qb_error 0 {0.15f*cscale*wscale}
Cw_qdm q_dummy 0 {0.15f*cscale*wscale}
Cw_qdmb qb_dummy 0 {0.15f*cscale*wscale}

.control
op
let outcm_v = (v(outp) + v(outn))/2
let vcm_v = v(vcm)
let supply_ma = -i(vdd_ctle)*1000
let divider_ua = -i(vdd_term)*1e6
echo "outcm_v = $&outcm_v"
echo "vcm_v = $&vcm_v"
echo "supply_ma = $&supply_ma"
echo "divider_ua = $&divider_ua"

* saturation margins, drain-source voltage over the model's vdssat, the smaller of each pair
let pair_p = v(outn) - v(xctle.src_p) - @n.xctle.nin_p[vdssat]
let pair_n = v(outp) - v(xctle.src_n) - @n.xctle.nin_n[vdssat]
let tail_p = v(xctle.src_p) - @n.xctle.ntail_p[vdssat]
let tail_n = v(xctle.src_n) - @n.xctle.ntail_n[vdssat]
let pair_margin_mv = 1000*(pair_p + pair_n - abs(pair_p - pair_n))/2
let tail_margin_mv = 1000*(tail_p + tail_n - abs(tail_p - tail_n))/2
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

ac dec 100 1meg 40g
let gain = db(v(outp) - v(outn)) - db(v(padp) - v(padn))
meas ac dc_gain_db find gain at=1meg
meas ac peak_gain_db max gain
meas ac peak_hz max_at gain
meas ac gain_8ghz_db find gain at=8g
let peaking_db = peak_gain_db - dc_gain_db
let boost_8ghz_db = gain_8ghz_db - dc_gain_db
let peak_ghz = peak_hz/1e9
echo "peaking_db = $&peaking_db"
echo "peak_ghz = $&peak_ghz"
echo "boost_8ghz_db = $&boost_8ghz_db"
.endc
.end
