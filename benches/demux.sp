* demux bench: divider and the even, odd and error demux14 as wired in the lane

.param tdata=60p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 8 GHz clocks through 100 ohm, one 6-code PI step (11.7 ps) in the low half before clk edge 11
Vclk clk_src 0 pwl(0p 0 55p 0 70p 0 117.5p 0 132.5p {vdd} 180p {vdd} 195p 0 242.5p 0
+ 257.5p {vdd} 305p {vdd} 320p 0 367.5p 0 382.5p {vdd} 430p {vdd} 445p 0 492.5p 0
+ 507.5p {vdd} 555p {vdd} 570p 0 617.5p 0 632.5p {vdd} 680p {vdd} 695p 0 742.5p 0
+ 757.5p {vdd} 805p {vdd} 820p 0 867.5p 0 882.5p {vdd} 930p {vdd} 945p 0 992.5p 0
+ 1007.5p {vdd} 1055p {vdd} 1070p 0 1117.5p 0 1132.5p {vdd} 1180p {vdd} 1195p 0 1242.5p 0
+ 1257.5p {vdd} 1305p {vdd} 1320p 0 1355.8p 0 1370.8p {vdd} 1418.3p {vdd} 1433.3p 0 1480.8p 0
+ 1495.8p {vdd} 1543.3p {vdd} 1558.3p 0 1605.8p 0 1620.8p {vdd} 1668.3p {vdd} 1683.3p 0 1730.8p 0
+ 1745.8p {vdd} 1793.3p {vdd} 1808.3p 0 1855.8p 0 1870.8p {vdd} 1918.3p {vdd} 1933.3p 0 1980.8p 0
+ 1995.8p {vdd} 2043.3p {vdd} 2058.3p 0 2105.8p 0 2120.8p {vdd} 2168.3p {vdd} 2183.3p 0 2230.8p 0
+ 2245.8p {vdd} 2293.3p {vdd} 2308.3p 0 2355.8p 0 2370.8p {vdd} 2418.3p {vdd} 2433.3p 0 2480.8p 0
+ 2495.8p {vdd} 2543.3p {vdd} 2558.3p 0 2605.8p 0 2620.8p {vdd} 2668.3p {vdd} 2683.3p 0 2730.8p 0
+ 2745.8p {vdd} 2793.3p {vdd} 2808.3p 0 2855.8p 0 2870.8p {vdd} 2918.3p {vdd} 2933.3p 0 2980.8p 0
+ 2995.8p {vdd} 3043.3p {vdd} 3058.3p 0 3105.8p 0 3120.8p {vdd} 3168.3p {vdd} 3183.3p 0 3230.8p 0
+ 3245.8p {vdd} 3293.3p {vdd} 3308.3p 0 3355.8p 0 3370.8p {vdd} 3418.3p {vdd} 3433.3p 0 3480.8p 0
+ 3495.8p {vdd} 3543.3p {vdd} 3558.3p 0 3605.8p 0 3620.8p {vdd} 3668.3p {vdd} 3683.3p 0 3730.8p 0
+ 3745.8p {vdd} 3793.3p {vdd} 3808.3p 0 3855.8p 0 3870.8p {vdd} 3918.3p {vdd} 3933.3p 0 3980.8p 0
+ 3995.8p {vdd} 4043.3p {vdd} 4058.3p 0 4105.8p 0 4120.8p {vdd} 4168.3p {vdd} 4183.3p 0 4230.8p 0
+ 4245.8p {vdd} 4293.3p {vdd} 4308.3p 0)
Vclkb clkb_src 0 pwl(0p 0 55p 0 70p {vdd} 117.5p {vdd} 132.5p 0 180p 0 195p {vdd} 242.5p {vdd}
+ 257.5p 0 305p 0 320p {vdd} 367.5p {vdd} 382.5p 0 430p 0 445p {vdd} 492.5p {vdd}
+ 507.5p 0 555p 0 570p {vdd} 617.5p {vdd} 632.5p 0 680p 0 695p {vdd} 742.5p {vdd}
+ 757.5p 0 805p 0 820p {vdd} 867.5p {vdd} 882.5p 0 930p 0 945p {vdd} 992.5p {vdd}
+ 1007.5p 0 1055p 0 1070p {vdd} 1117.5p {vdd} 1132.5p 0 1180p 0 1195p {vdd} 1242.5p {vdd}
+ 1257.5p 0 1305p 0 1320p {vdd} 1355.8p {vdd} 1370.8p 0 1418.3p 0 1433.3p {vdd} 1480.8p {vdd}
+ 1495.8p 0 1543.3p 0 1558.3p {vdd} 1605.8p {vdd} 1620.8p 0 1668.3p 0 1683.3p {vdd} 1730.8p {vdd}
+ 1745.8p 0 1793.3p 0 1808.3p {vdd} 1855.8p {vdd} 1870.8p 0 1918.3p 0 1933.3p {vdd} 1980.8p {vdd}
+ 1995.8p 0 2043.3p 0 2058.3p {vdd} 2105.8p {vdd} 2120.8p 0 2168.3p 0 2183.3p {vdd} 2230.8p {vdd}
+ 2245.8p 0 2293.3p 0 2308.3p {vdd} 2355.8p {vdd} 2370.8p 0 2418.3p 0 2433.3p {vdd} 2480.8p {vdd}
+ 2495.8p 0 2543.3p 0 2558.3p {vdd} 2605.8p {vdd} 2620.8p 0 2668.3p 0 2683.3p {vdd} 2730.8p {vdd}
+ 2745.8p 0 2793.3p 0 2808.3p {vdd} 2855.8p {vdd} 2870.8p 0 2918.3p 0 2933.3p {vdd} 2980.8p {vdd}
+ 2995.8p 0 3043.3p 0 3058.3p {vdd} 3105.8p {vdd} 3120.8p 0 3168.3p 0 3183.3p {vdd} 3230.8p {vdd}
+ 3245.8p 0 3293.3p 0 3308.3p {vdd} 3355.8p {vdd} 3370.8p 0 3418.3p 0 3433.3p {vdd} 3480.8p {vdd}
+ 3495.8p 0 3543.3p 0 3558.3p {vdd} 3605.8p {vdd} 3620.8p 0 3668.3p 0 3683.3p {vdd} 3730.8p {vdd}
+ 3745.8p 0 3793.3p 0 3808.3p {vdd} 3855.8p {vdd} 3870.8p 0 3918.3p 0 3933.3p {vdd} 3980.8p {vdd}
+ 3995.8p 0 4043.3p 0 4058.3p {vdd} 4105.8p {vdd} 4120.8p 0 4168.3p 0 4183.3p {vdd} 4230.8p {vdd}
+ 4245.8p 0 4293.3p 0 4308.3p {vdd})
Rclk clk_src clk {100*rscale}
Rclkb clkb_src clkb {100*rscale}

* reset released while clk is low, so the divider starts on clk edge 4
Vrst rst_src 0 pwl(0 0 442.5p 0 457.5p {vdd})
Rrst rst_src rstb {1k*rscale}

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
Reven even_src qe {300*rscale}
Rodd odd_src qo {300*rscale}
Rerr err_src qr {300*rscale}

* blocks
xdiv clk rstb ck4 ck4b ck2 vdd vss divider
xdmeven qe vdd clkb ck4 ck4b ck2 ev0 ev1 ev2 ev3 vdd vss demux14
xdmodd qo clk clkb ck4 ck4b ck2 od0 od1 od2 od3 vdd vss demux14
xdmerr qr vdd clkb ck4 ck4b ck2 er0 er1 er2 er3 vdd vss demux14

* wires between blocks
Cw_clk clk 0 {0.15f*cscale*wscale}
Cw_clkb clkb 0 {0.15f*cscale*wscale}
Cw_rstb rstb 0 {0.15f*cscale*wscale}
Cw_ck4 ck4 0 {0.15f*cscale*wscale}
Cw_ck4b ck4b 0 {0.15f*cscale*wscale}
Cw_ck2 ck2 0 {0.15f*cscale*wscale}
Cw_qe qe 0 {0.15f*cscale*wscale}
Cw_qo qo 0 {0.15f*cscale*wscale}
Cw_qr qr 0 {0.15f*cscale*wscale}

* logic inputs on every output, and on ck2
Cload_ev0 ev0 0 0.5f
Cload_ev1 ev1 0 0.5f
Cload_ev2 ev2 0 0.5f
Cload_ev3 ev3 0 0.5f
Cload_od0 od0 0 0.5f
Cload_od1 od1 0 0.5f
Cload_od2 od2 0 0.5f
Cload_od3 od3 0 0.5f
Cload_er0 er0 0 0.5f
Cload_er1 er1 0 0.5f
Cload_er2 er2 0 0.5f
Cload_er3 er3 0 0.5f
Cload_ck2 ck2 0 2f

.control
* q0..q3 launched by ck2 rising at clk edge L hold even and error bits L-5..L-2 and odd bits L-6..L-3
* The checked groups launch at L = 10, 14, 18 and so on.
compose expected values 0 1 0 0 1 0 1 0 0 1 0 0 0 0 0 1 0 1 1 1 1 0 1 1 1 0 0 0 1 1 0 1 1 0 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 0 0 1 1 1 1 0 1 0 0 1 1 1 1 0 0 0 1 0 0 1 0 1

* main run, then the latest and earliest data times that still pass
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
  meas tran finish find v(ck2) at=$&stop
  let threshold = 0.5*v(vdd)[0]

  * one group of four bits a ck2 period, read 250 ps after the launching edge
  let errors = 0
  let index = 0
  let group = 0
  while group < groups
    let count = group + 2
    meas tran launch when v(ck2)=$&threshold rise=$&count
    let middle = launch + 250p
    foreach output ev0 ev1 ev2 ev3 od0 od1 od2 od3 er0 er1 er2 er3
      meas tran level find v($output) at=$&middle
      let errors = errors + ((level gt threshold) ne expected[index])
      let index = index + 1
    end
    let group = group + 1
  end

  if run eq 0
    let checked = index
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
echo "bits_checked = $&checked"
echo "bit_errors = $&main_errors"
echo "latest_data_ps = $&latest_pass"
echo "earliest_data_ps = $&earliest_pass"
echo "setup_margin_ps = $&setup_margin"
echo "hold_margin_ps = $&hold_margin"
.endc

.end
