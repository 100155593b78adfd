S2 data falling while CLK is high, plain and cut-off master, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include master_stage.inc
.temp 25
.option reltol=1e-4 noinit

.param supply=1.2 long_low=100n period=2n ramp=50p edges=24 trip=0.45
.param final={long_low+edges*period}
.csparam supply={supply} long_low={long_low} final={final} period={period} ramp={ramp} edges={edges} trip={trip}

* data high at the long-low edge and at the final edge, alternating between them, and
* falling at late after each of those two edges
.subckt late_data vdd x x_n late=0.4n
vlong x long_mid pwl(0 {supply} {long_low+late-ramp/2} {supply} {long_low+late+ramp/2} 0)
vsettle long_mid settle_mid pulse(0 {supply} {long_low+7*period/4-ramp/2} {ramp} {ramp} {period-ramp} {2*period} {edges/2-1})
vfinal settle_mid 0 pwl(0 0 {final-period/4-ramp/2} 0 {final-period/4+ramp/2} {supply} {final+late-ramp/2} {supply} {final+late+ramp/2} 0)
einverse x_n 0 vdd x 1
.ends

vdd vdd 0 {supply}
vreset reset_b 0 {supply}
vclk clk 0 pulse(0 {supply} {long_low-ramp/2} {ramp} {ramp} {period/2-ramp} {period})

* held through the high phase, then falling 150, 250, 400 and 700 ps after the edge
xdata_hold vdd x_hold x_n_hold late_data late={3*period/4}
xdata_15 vdd x_15 x_n_15 late_data late=150p
xdata_25 vdd x_25 x_n_25 late_data late=250p
xdata_40 vdd x_40 x_n_40 late_data late=400p
xdata_70 vdd x_70 x_n_70 late_data late=700p

xplain_hold vdd 0 clk x_hold x_n_hold reset_b m_plain_hold m_n_plain_hold c_plain_hold gd8_master
xplain_15 vdd 0 clk x_15 x_n_15 reset_b m_plain_15 m_n_plain_15 c_plain_15 gd8_master
xplain_25 vdd 0 clk x_25 x_n_25 reset_b m_plain_25 m_n_plain_25 c_plain_25 gd8_master
xplain_40 vdd 0 clk x_40 x_n_40 reset_b m_plain_40 m_n_plain_40 c_plain_40 gd8_master
xplain_70 vdd 0 clk x_70 x_n_70 reset_b m_plain_70 m_n_plain_70 c_plain_70 gd8_master

xcut_hold vdd 0 clk x_hold x_n_hold reset_b m_cut_hold m_n_cut_hold c_cut_hold gd8_master_cut
xcut_15 vdd 0 clk x_15 x_n_15 reset_b m_cut_15 m_n_cut_15 c_cut_15 gd8_master_cut
xcut_25 vdd 0 clk x_25 x_n_25 reset_b m_cut_25 m_n_cut_25 c_cut_25 gd8_master_cut
xcut_40 vdd 0 clk x_40 x_n_40 reset_b m_cut_40 m_n_cut_40 c_cut_40 gd8_master_cut
xcut_70 vdd 0 clk x_70 x_n_70 reset_b m_cut_70 m_n_cut_70 c_cut_70 gd8_master_cut

.control
set num_threads=1
let step = 5p
let stop = final + period/2
set step = $&step
set stop = $&stop

* keeper width sweep
foreach keeper 0.15u 0.22u 0.3u
  alterparam w_keep = $keeper
  reset
  tran $step $stop
  linearize
  echo
  echo keeper P3 and P4 $keeper / 0.13u

  * undisturbed edges
  echo variant edge floor_mV change_uV swing_mV trip_ps
  foreach variant plain cut
    foreach edge 0 $&edges
      let at = long_low + $edge*period
      let start = floor((at - ramp/2)/step + 0.5)
      let finish = floor((at + period/2 - ramp/2)/step + 0.5)
      let m = v(m_{$variant}_hold)
      let c = v(c_{$variant}_hold)
      let floor_mv = floor(1000*c[start] + 0.5)
      let change_uv = floor(1e6*abs(c[start] - c[start - period/step]) + 0.5)
      let swing_mv = floor(1000*(supply - m[finish]) + 0.5)
      let below = m[start,finish] lt (supply - trip)
      let count = mean(below)*length(below)
      if count > 0
        let trip_ps = floor(((finish - count + 1)*step - at)/1p + 0.5)
        echo $variant $edge $&floor_mv $&change_uv $&swing_mv $&trip_ps
      else
        echo $variant $edge $&floor_mv $&change_uv $&swing_mv never
      end
    end
  end

  * data falling late
  echo variant edge late_ps m_n_drop_mV m_end_mV c_end_mV
  foreach variant plain cut
    foreach edge 0 $&edges
      foreach late 15 25 40 70
        let at = long_low + $edge*period
        let from = floor((at + $late*10p)/step + 0.5)
        let finish = floor((at + period/2 - ramp/2)/step + 0.5)
        let drop_mv = floor(1000*(supply - vecmin(v(m_n_{$variant}_{$late})[from,finish])) + 0.5)
        let m_end_mv = floor(1000*v(m_{$variant}_{$late})[finish] + 0.5)
        let c_end_mv = floor(1000*v(c_{$variant}_{$late})[finish] + 0.5)
        echo $variant $edge {$late}0 $&drop_mv $&m_end_mv $&c_end_mv
      end
    end
  end
  destroy all
end
.endc
.end
