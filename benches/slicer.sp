* Slicer testbench: clock to output and error-slicer threshold

* CTLE output common mode, 0.47 V at tt
.param vcm={0.67*vdd}
.param period=125p

* supply and clock
Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Rclock clock_source clk 100

* differential input, +-20 mV and +-5 mV for the resolve cycles, then one slow ramp per DAC code
Vinp input_p_source 0 pwl(
+ 0.0p {vcm+0.0100}
+ 180.0p {vcm+0.0100}
+ 195.0p {vcm-0.0100}
+ 305.0p {vcm-0.0100}
+ 320.0p {vcm+0.0100}
+ 430.0p {vcm+0.0100}
+ 445.0p {vcm-0.0025}
+ 555.0p {vcm-0.0025}
+ 570.0p {vcm+0.0025}
+ 680.0p {vcm+0.0025}
+ 695.0p {vcm-0.0080}
+ 1100.0p {vcm-0.0080}
+ 3100.0p {vcm+0.0080}
+ 3180.0p {vcm+0.0080}
+ 3195.0p {vcm+0.0200}
+ 3600.0p {vcm+0.0200}
+ 8100.0p {vcm+0.0560}
+ 8180.0p {vcm+0.0560}
+ 8195.0p {vcm+0.0500}
+ 8600.0p {vcm+0.0500}
+ 13600.0p {vcm+0.1100}
+ )
Vinn input_n_source 0 pwl(
+ 0.0p {vcm-0.0100}
+ 180.0p {vcm-0.0100}
+ 195.0p {vcm+0.0100}
+ 305.0p {vcm+0.0100}
+ 320.0p {vcm-0.0100}
+ 430.0p {vcm-0.0100}
+ 445.0p {vcm+0.0025}
+ 555.0p {vcm+0.0025}
+ 570.0p {vcm-0.0025}
+ 680.0p {vcm-0.0025}
+ 695.0p {vcm+0.0080}
+ 1100.0p {vcm+0.0080}
+ 3100.0p {vcm-0.0080}
+ 3180.0p {vcm-0.0080}
+ 3195.0p {vcm-0.0200}
+ 3600.0p {vcm-0.0200}
+ 8100.0p {vcm-0.0560}
+ 8180.0p {vcm-0.0560}
+ 8195.0p {vcm-0.0500}
+ 8600.0p {vcm-0.0500}
+ 13600.0p {vcm-0.1100}
+ )
Rsourcep input_p_source inp {400*rscale}
Rsourcen input_n_source inn {400*rscale}
Cctlep inp 0 {4f*cscale}
Cctlen inn 0 {4f*cscale}

* DAC code lines, codes 0, 32 and 63
Vcode0 code0_source 0 pwl(0 0 8180p 0 8195p {vdd})
Rcode0 code0_source c0 1k
Vcode1 code1_source 0 pwl(0 0 8180p 0 8195p {vdd})
Rcode1 code1_source c1 1k
Vcode2 code2_source 0 pwl(0 0 8180p 0 8195p {vdd})
Rcode2 code2_source c2 1k
Vcode3 code3_source 0 pwl(0 0 8180p 0 8195p {vdd})
Rcode3 code3_source c3 1k
Vcode4 code4_source 0 pwl(0 0 8180p 0 8195p {vdd})
Rcode4 code4_source c4 1k
Vcode5 code5_source 0 pwl(0 0 3180p 0 3195p {vdd})
Rcode5 code5_source c5 1k

* devices under test
Xdata inp inn clk qd qbd vdd 0 slicer
Xerror inp inn thp thn clk qe qbe vdd 0 slicer_err
Xdac c0 c1 c2 c3 c4 c5 thp thn vdd 0 thr_dac

* demux latch input load
Cqd qd 0 1f
Cqbd qbd 0 1f
Cqe qe 0 1f
Cqbe qbe 0 1f

* shared wires
Cw_clk clk 0 {0.3f*cscale*wscale}
Cw_inp inp 0 {0.3f*cscale*wscale}
Cw_inn inn 0 {0.3f*cscale*wscale}
Cw_thp thp 0 {0.15f*cscale*wscale}
Cw_thn thn 0 {0.15f*cscale*wscale}

.tran 0.5p 13785p 0 1p

* clock at 50 % to the rising output at 90 %
.meas tran t_data_n20 trig v(clk) val={vdd/2} rise=1 td=205.0p targ v(qbd) val={0.9*vdd} rise=1 td=205.0p
.meas tran t_data_p20 trig v(clk) val={vdd/2} rise=1 td=330.0p targ v(qd) val={0.9*vdd} rise=1 td=330.0p
.meas tran t_data_n5 trig v(clk) val={vdd/2} rise=1 td=455.0p targ v(qbd) val={0.9*vdd} rise=1 td=455.0p
.meas tran t_data_p5 trig v(clk) val={vdd/2} rise=1 td=580.0p targ v(qd) val={0.9*vdd} rise=1 td=580.0p
.meas tran t_error_n20 trig v(clk) val={vdd/2} rise=1 td=205.0p targ v(qbe) val={0.9*vdd} rise=1 td=205.0p
.meas tran t_error_p20 trig v(clk) val={vdd/2} rise=1 td=330.0p targ v(qe) val={0.9*vdd} rise=1 td=330.0p
.meas tran t_error_n5 trig v(clk) val={vdd/2} rise=1 td=455.0p targ v(qbe) val={0.9*vdd} rise=1 td=455.0p
.meas tran t_error_p5 trig v(clk) val={vdd/2} rise=1 td=580.0p targ v(qe) val={0.9*vdd} rise=1 td=580.0p
.meas tran resolve_ps param='1e12*max(max(max(t_data_n20,t_data_p20),t_error_n20),t_error_p20)'
.meas tran resolve_5mv_ps param='1e12*max(max(max(t_data_n5,t_data_p5),t_error_n5),t_error_p5)'

* error slicer threshold, halfway between the input of the last 0 and that of the first 1 on each ramp
.meas tran flip_code0 when v(qe)={vdd/2} rise=1 td=1060.0p
.meas tran thr_mv_code0 param='-16 + 2*(floor((flip_code0 - 1100.0p)/period) - 0.5)'
.meas tran flip_code32 when v(qe)={vdd/2} rise=1 td=3560.0p
.meas tran thr_mv_code32 param='40 + 2*(floor((flip_code32 - 3600.0p)/period) - 0.5)'
.meas tran flip_code63 when v(qe)={vdd/2} rise=1 td=8560.0p
.meas tran thr_mv_code63 param='100 + 3*(floor((flip_code63 - 8600.0p)/period) - 0.5)'

.end
