* demux bench: divider and the even, odd and error demux14 as wired in the lane, at both duty bounds

.param tdata=60p

* clock timing
* clk rises at clk_up(k) plus half an edge, with one 6-code PI step (11.7 ps) in the low half before
* clk edge 11. clkb rises 62.5 ps after clk, as the lane's second interpolator places it.
.param period=125p edge=15p step=11.7p clkb_delay=62.5p
.param high_short={0.47*period} high_long={0.53*period}
.func clk_up(k) {k*period - (k > 10 ? step : 0) - edge/2}
.func clkb_up(k) {clk_up(k) + clkb_delay}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks through 100 ohm
* The narrow copy has clk at 47 % duty and clkb at 53 %, the wide copy the reverse. clk and clkb are
* separate sources, so in each copy both are high together for 3.75 ps once a period.
Vclk_narrow clk_narrow_source 0 pwl(0 0
+ {clk_up(1)} 0 {clk_up(1)+edge} {vdd} {clk_up(1)+high_short} {vdd} {clk_up(1)+high_short+edge} 0
+ {clk_up(2)} 0 {clk_up(2)+edge} {vdd} {clk_up(2)+high_short} {vdd} {clk_up(2)+high_short+edge} 0
+ {clk_up(3)} 0 {clk_up(3)+edge} {vdd} {clk_up(3)+high_short} {vdd} {clk_up(3)+high_short+edge} 0
+ {clk_up(4)} 0 {clk_up(4)+edge} {vdd} {clk_up(4)+high_short} {vdd} {clk_up(4)+high_short+edge} 0
+ {clk_up(5)} 0 {clk_up(5)+edge} {vdd} {clk_up(5)+high_short} {vdd} {clk_up(5)+high_short+edge} 0
+ {clk_up(6)} 0 {clk_up(6)+edge} {vdd} {clk_up(6)+high_short} {vdd} {clk_up(6)+high_short+edge} 0
+ {clk_up(7)} 0 {clk_up(7)+edge} {vdd} {clk_up(7)+high_short} {vdd} {clk_up(7)+high_short+edge} 0
+ {clk_up(8)} 0 {clk_up(8)+edge} {vdd} {clk_up(8)+high_short} {vdd} {clk_up(8)+high_short+edge} 0
+ {clk_up(9)} 0 {clk_up(9)+edge} {vdd} {clk_up(9)+high_short} {vdd} {clk_up(9)+high_short+edge} 0
+ {clk_up(10)} 0 {clk_up(10)+edge} {vdd} {clk_up(10)+high_short} {vdd} {clk_up(10)+high_short+edge} 0
+ {clk_up(11)} 0 {clk_up(11)+edge} {vdd} {clk_up(11)+high_short} {vdd} {clk_up(11)+high_short+edge} 0
+ {clk_up(12)} 0) r={clk_up(11)}
Vclkb_narrow clkb_narrow_source 0 pwl(0 0
+ {clkb_up(0)} 0 {clkb_up(0)+edge} {vdd} {clkb_up(0)+high_long} {vdd} {clkb_up(0)+high_long+edge} 0
+ {clkb_up(1)} 0 {clkb_up(1)+edge} {vdd} {clkb_up(1)+high_long} {vdd} {clkb_up(1)+high_long+edge} 0
+ {clkb_up(2)} 0 {clkb_up(2)+edge} {vdd} {clkb_up(2)+high_long} {vdd} {clkb_up(2)+high_long+edge} 0
+ {clkb_up(3)} 0 {clkb_up(3)+edge} {vdd} {clkb_up(3)+high_long} {vdd} {clkb_up(3)+high_long+edge} 0
+ {clkb_up(4)} 0 {clkb_up(4)+edge} {vdd} {clkb_up(4)+high_long} {vdd} {clkb_up(4)+high_long+edge} 0
+ {clkb_up(5)} 0 {clkb_up(5)+edge} {vdd} {clkb_up(5)+high_long} {vdd} {clkb_up(5)+high_long+edge} 0
+ {clkb_up(6)} 0 {clkb_up(6)+edge} {vdd} {clkb_up(6)+high_long} {vdd} {clkb_up(6)+high_long+edge} 0
+ {clkb_up(7)} 0 {clkb_up(7)+edge} {vdd} {clkb_up(7)+high_long} {vdd} {clkb_up(7)+high_long+edge} 0
+ {clkb_up(8)} 0 {clkb_up(8)+edge} {vdd} {clkb_up(8)+high_long} {vdd} {clkb_up(8)+high_long+edge} 0
+ {clkb_up(9)} 0 {clkb_up(9)+edge} {vdd} {clkb_up(9)+high_long} {vdd} {clkb_up(9)+high_long+edge} 0
+ {clkb_up(10)} 0 {clkb_up(10)+edge} {vdd} {clkb_up(10)+high_long} {vdd} {clkb_up(10)+high_long+edge} 0
+ {clkb_up(11)} 0 {clkb_up(11)+edge} {vdd} {clkb_up(11)+high_long} {vdd} {clkb_up(11)+high_long+edge} 0
+ {clkb_up(12)} 0) r={clkb_up(11)}
Rclk_narrow clk_narrow_source clk_narrow {100*rscale}
Rclkb_narrow clkb_narrow_source clkb_narrow {100*rscale}

Vclk_wide clk_wide_source 0 pwl(0 0
+ {clk_up(1)} 0 {clk_up(1)+edge} {vdd} {clk_up(1)+high_long} {vdd} {clk_up(1)+high_long+edge} 0
+ {clk_up(2)} 0 {clk_up(2)+edge} {vdd} {clk_up(2)+high_long} {vdd} {clk_up(2)+high_long+edge} 0
+ {clk_up(3)} 0 {clk_up(3)+edge} {vdd} {clk_up(3)+high_long} {vdd} {clk_up(3)+high_long+edge} 0
+ {clk_up(4)} 0 {clk_up(4)+edge} {vdd} {clk_up(4)+high_long} {vdd} {clk_up(4)+high_long+edge} 0
+ {clk_up(5)} 0 {clk_up(5)+edge} {vdd} {clk_up(5)+high_long} {vdd} {clk_up(5)+high_long+edge} 0
+ {clk_up(6)} 0 {clk_up(6)+edge} {vdd} {clk_up(6)+high_long} {vdd} {clk_up(6)+high_long+edge} 0
+ {clk_up(7)} 0 {clk_up(7)+edge} {vdd} {clk_up(7)+high_long} {vdd} {clk_up(7)+high_long+edge} 0
+ {clk_up(8)} 0 {clk_up(8)+edge} {vdd} {clk_up(8)+high_long} {vdd} {clk_up(8)+high_long+edge} 0
+ {clk_up(9)} 0 {clk_up(9)+edge} {vdd} {clk_up(9)+high_long} {vdd} {clk_up(9)+high_long+edge} 0
+ {clk_up(10)} 0 {clk_up(10)+edge} {vdd} {clk_up(10)+high_long} {vdd} {clk_up(10)+high_long+edge} 0
+ {clk_up(11)} 0 {clk_up(11)+edge} {vdd} {clk_up(11)+high_long} {vdd} {clk_up(11)+high_long+edge} 0
+ {clk_up(12)} 0) r={clk_up(11)}
Vclkb_wide clkb_wide_source 0 pwl(0 0
+ {clkb_up(0)} 0 {clkb_up(0)+edge} {vdd} {clkb_up(0)+high_short} {vdd} {clkb_up(0)+high_short+edge} 0
+ {clkb_up(1)} 0 {clkb_up(1)+edge} {vdd} {clkb_up(1)+high_short} {vdd} {clkb_up(1)+high_short+edge} 0
+ {clkb_up(2)} 0 {clkb_up(2)+edge} {vdd} {clkb_up(2)+high_short} {vdd} {clkb_up(2)+high_short+edge} 0
+ {clkb_up(3)} 0 {clkb_up(3)+edge} {vdd} {clkb_up(3)+high_short} {vdd} {clkb_up(3)+high_short+edge} 0
+ {clkb_up(4)} 0 {clkb_up(4)+edge} {vdd} {clkb_up(4)+high_short} {vdd} {clkb_up(4)+high_short+edge} 0
+ {clkb_up(5)} 0 {clkb_up(5)+edge} {vdd} {clkb_up(5)+high_short} {vdd} {clkb_up(5)+high_short+edge} 0
+ {clkb_up(6)} 0 {clkb_up(6)+edge} {vdd} {clkb_up(6)+high_short} {vdd} {clkb_up(6)+high_short+edge} 0
+ {clkb_up(7)} 0 {clkb_up(7)+edge} {vdd} {clkb_up(7)+high_short} {vdd} {clkb_up(7)+high_short+edge} 0
+ {clkb_up(8)} 0 {clkb_up(8)+edge} {vdd} {clkb_up(8)+high_short} {vdd} {clkb_up(8)+high_short+edge} 0
+ {clkb_up(9)} 0 {clkb_up(9)+edge} {vdd} {clkb_up(9)+high_short} {vdd} {clkb_up(9)+high_short+edge} 0
+ {clkb_up(10)} 0 {clkb_up(10)+edge} {vdd} {clkb_up(10)+high_short} {vdd} {clkb_up(10)+high_short+edge} 0
+ {clkb_up(11)} 0 {clkb_up(11)+edge} {vdd} {clkb_up(11)+high_short} {vdd} {clkb_up(11)+high_short+edge} 0
+ {clkb_up(12)} 0) r={clkb_up(11)}
Rclk_wide clk_wide_source clk_wide {100*rscale}
Rclkb_wide clkb_wide_source clkb_wide {100*rscale}
* reset released while clk is low, so the divider starts on clk edge 4
Vrst rst_src 0 pwl(0 0 442.5p 0 457.5p {vdd})
Rrst_narrow rst_src rstb_narrow {1k*rscale}
Rrst_wide rst_src rstb_wide {1k*rscale}

* slicer outputs, PRBS7 shifted by 0, 40 and 90 bits, changing tdata after their own clock edge
Veven even_src 0 pwl(0p 0 742.5p 0 757.5p {vdd} 867.5p {vdd} 882.5p 0 1480.8p 0 1495.8p {vdd} 1730.8p {vdd}
+ 1745.8p 0 2230.8p 0 2245.8p {vdd} 2355.8p {vdd} 2370.8p 0 2480.8p 0 2495.8p {vdd} 2605.8p {vdd}
+ 2620.8p 0 2980.8p 0 2995.8p {vdd} 3480.8p {vdd} 3495.8p 0 3730.8p 0 3745.8p {vdd} 3855.8p {vdd}
+ 3870.8p 0 4230.8p 0 4245.8p {vdd}) td={tdata}
Vodd odd_src 0 pwl(0p {vdd} 430p {vdd} 445p 0 555p 0 570p {vdd} 680p {vdd} 695p 0 805p 0
+ 820p {vdd} 930p {vdd} 945p 0 1180p 0 1195p {vdd} 1793.3p {vdd} 1808.3p 0 1918.3p 0
+ 1933.3p {vdd} 2043.3p {vdd} 2058.3p 0 2543.3p 0 2558.3p {vdd} 2918.3p {vdd} 2933.3p 0 3293.3p 0
+ 3308.3p {vdd} 3418.3p {vdd} 3433.3p 0 3668.3p 0 3683.3p {vdd} 3793.3p {vdd} 3808.3p 0 4043.3p 0
+ 4058.3p {vdd} 4293.3p {vdd} 4308.3p 0) td={tdata}
Verr err_src 0 pwl(0p 0 367.5p 0 382.5p {vdd} 617.5p {vdd} 632.5p 0 742.5p 0 757.5p {vdd} 867.5p {vdd}
+ 882.5p 0 1117.5p 0 1132.5p {vdd} 1242.5p {vdd} 1257.5p 0 1355.8p 0 1370.8p {vdd} 1730.8p {vdd}
+ 1745.8p 0 1855.8p 0 1870.8p {vdd} 2230.8p {vdd} 2245.8p 0 2480.8p 0 2495.8p {vdd} 2730.8p {vdd}
+ 2745.8p 0 2980.8p 0 2995.8p {vdd} 3105.8p {vdd} 3120.8p 0 3230.8p 0 3245.8p {vdd} 3355.8p {vdd}
+ 3370.8p 0 3480.8p 0 3495.8p {vdd} 3605.8p {vdd} 3620.8p 0 3730.8p 0 3745.8p {vdd}) td={tdata}
Reven_narrow even_src qe_narrow {300*rscale}
Rodd_narrow odd_src qo_narrow {300*rscale}
Rerr_narrow err_src qr_narrow {300*rscale}
Reven_wide even_src qe_wide {300*rscale}
Rodd_wide odd_src qo_wide {300*rscale}
Rerr_wide err_src qr_wide {300*rscale}

* narrow copy
xdiv_narrow clk_narrow rstb_narrow ck4_narrow ck4b_narrow ck2_narrow vdd vss divider
xdmeven_narrow qe_narrow clk_narrow vdd ck4_narrow ck4b_narrow ck2_narrow ev0_narrow ev1_narrow ev2_narrow ev3_narrow vdd vss demux14
xdmodd_narrow qo_narrow clkb_narrow clkb_narrow ck4_narrow ck4b_narrow ck2_narrow od0_narrow od1_narrow od2_narrow od3_narrow vdd vss demux14
xdmerr_narrow qr_narrow clk_narrow vdd ck4_narrow ck4b_narrow ck2_narrow er0_narrow er1_narrow er2_narrow er3_narrow vdd vss demux14

* wide copy
xdiv_wide clk_wide rstb_wide ck4_wide ck4b_wide ck2_wide vdd vss divider
xdmeven_wide qe_wide clk_wide vdd ck4_wide ck4b_wide ck2_wide ev0_wide ev1_wide ev2_wide ev3_wide vdd vss demux14
xdmodd_wide qo_wide clkb_wide clkb_wide ck4_wide ck4b_wide ck2_wide od0_wide od1_wide od2_wide od3_wide vdd vss demux14
xdmerr_wide qr_wide clk_wide vdd ck4_wide ck4b_wide ck2_wide er0_wide er1_wide er2_wide er3_wide vdd vss demux14

* wires between blocks
Cw_clk_narrow clk_narrow 0 {0.15f*cscale*wscale}
Cw_clkb_narrow clkb_narrow 0 {0.15f*cscale*wscale}
Cw_rstb_narrow rstb_narrow 0 {0.15f*cscale*wscale}
Cw_ck4_narrow ck4_narrow 0 {0.15f*cscale*wscale}
Cw_ck4b_narrow ck4b_narrow 0 {0.15f*cscale*wscale}
Cw_ck2_narrow ck2_narrow 0 {0.15f*cscale*wscale}
Cw_qe_narrow qe_narrow 0 {0.15f*cscale*wscale}
Cw_qo_narrow qo_narrow 0 {0.15f*cscale*wscale}
Cw_qr_narrow qr_narrow 0 {0.15f*cscale*wscale}
Cw_clk_wide clk_wide 0 {0.15f*cscale*wscale}
Cw_clkb_wide clkb_wide 0 {0.15f*cscale*wscale}
Cw_rstb_wide rstb_wide 0 {0.15f*cscale*wscale}
Cw_ck4_wide ck4_wide 0 {0.15f*cscale*wscale}
Cw_ck4b_wide ck4b_wide 0 {0.15f*cscale*wscale}
Cw_ck2_wide ck2_wide 0 {0.15f*cscale*wscale}
Cw_qe_wide qe_wide 0 {0.15f*cscale*wscale}
Cw_qo_wide qo_wide 0 {0.15f*cscale*wscale}
Cw_qr_wide qr_wide 0 {0.15f*cscale*wscale}

* logic inputs on every output, and on ck2
Cload_ev0_narrow ev0_narrow 0 0.5f
Cload_ev1_narrow ev1_narrow 0 0.5f
Cload_ev2_narrow ev2_narrow 0 0.5f
Cload_ev3_narrow ev3_narrow 0 0.5f
Cload_od0_narrow od0_narrow 0 0.5f
Cload_od1_narrow od1_narrow 0 0.5f
Cload_od2_narrow od2_narrow 0 0.5f
Cload_od3_narrow od3_narrow 0 0.5f
Cload_er0_narrow er0_narrow 0 0.5f
Cload_er1_narrow er1_narrow 0 0.5f
Cload_er2_narrow er2_narrow 0 0.5f
Cload_er3_narrow er3_narrow 0 0.5f
Cload_ck2_narrow ck2_narrow 0 2f
Cload_ev0_wide ev0_wide 0 0.5f
Cload_ev1_wide ev1_wide 0 0.5f
Cload_ev2_wide ev2_wide 0 0.5f
Cload_ev3_wide ev3_wide 0 0.5f
Cload_od0_wide od0_wide 0 0.5f
Cload_od1_wide od1_wide 0 0.5f
Cload_od2_wide od2_wide 0 0.5f
Cload_od3_wide od3_wide 0 0.5f
Cload_er0_wide er0_wide 0 0.5f
Cload_er1_wide er1_wide 0 0.5f
Cload_er2_wide er2_wide 0 0.5f
Cload_er3_wide er3_wide 0 0.5f
Cload_ck2_wide ck2_wide 0 2f
.control
* q0..q3 launched by ck2 rising at clk edge L hold even and error bits L-5..L-2 and odd bits L-6..L-3
* The checked groups launch at L = 10, 14, 18 and so on.
compose expected values 0 1 0 0 1 0 1 0 0 1 0 0 0 0 0 1 0 1 1 1 1 0 1 1 1 0 0 0 1 1 0 1 1 0 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 0 0 1 1 1 1 0 1 0 0 1 1 1 1 0 0 0 1 0 0 1 0 1

* main run, then the latest and earliest data times that still pass in both copies
* Four halvings find the latest time to 4 ps and three the earliest to 5 ps. The margins are
* taken against a decision 60 ps (late) and 40 ps (early) after the slicer's clock edge.
let latest_pass = 60
let latest_fail = 124
let earliest_pass = 40
let earliest_fail = 0
let checked = 0
let main_errors = 0
let run = 0
while run < 8
  if run eq 0
    let trial = 60
    let groups = 6
  end
  if run gt 0
    let groups = 2
    let trial = floor((latest_pass + latest_fail)/2)
  end
  if run gt 4
    let trial = floor((earliest_pass + earliest_fail)/2)
  end
  let stop = 1.3n + 0.5n*groups
  let delay = trial*1e-12
  alterparam tdata = $&delay
  reset
  tran 1p $&stop
  meas tran finish_narrow find v(ck2_narrow) at=$&stop
  meas tran finish_wide find v(ck2_wide) at=$&stop
  let threshold = 0.5*v(vdd)[0]

  * one group of four bits a ck2 period, read 250 ps after the launching edge
  let errors = 0
  let bits = 0
  foreach copy narrow wide
    let index = 0
    let group = 0
    while group < groups
      let count = group + 2
      meas tran launch when v(ck2_{$copy})=$&threshold rise=$&count
      let middle = launch + 250p
      foreach output ev0 ev1 ev2 ev3 od0 od1 od2 od3 er0 er1 er2 er3
        meas tran level find v({$output}_{$copy}) at=$&middle
        let errors = errors + ((level gt threshold) ne expected[index])
        let index = index + 1
      end
      let group = group + 1
    end
    let bits = bits + index
  end

  if run eq 0
    let checked = bits
    let main_errors = errors
  end
  if run gt 0
    if run lt 5
      if errors eq 0
        let latest_pass = trial
      else
        let latest_fail = trial
      end
    else
      if errors eq 0
        let earliest_pass = trial
      else
        let earliest_fail = trial
      end
    end
  end
  let run = run + 1
end

let setup_margin = latest_pass - 60
let hold_margin = 40 - earliest_pass
echo "duty_cases = 2"
echo "bits_checked = $&checked"
echo "bit_errors = $&main_errors"
echo "latest_data_ps = $&latest_pass"
echo "earliest_data_ps = $&earliest_pass"
echo "setup_margin_ps = $&setup_margin"
echo "hold_margin_ps = $&hold_margin"
.endc

.end
