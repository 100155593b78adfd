S1 hold time of the plain master from DC and in the settled state, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include master_stage.inc
.temp 25
.option reltol=1e-4 noinit

.param supply=1.2 first=1n period=2n ramp=50p edges=24 trip=0.45 hold=1n
.param final={first+edges*period}
.csparam supply={supply} first={first} final={final} period={period} ramp={ramp} trip={trip}

vdd vdd 0 {supply}
vreset reset_b 0 {supply}
vclk clk 0 pulse(0 {supply} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})

* data for the first edge from DC, high until hold after it
vfirst x_first 0 pwl(0 {supply} {first+hold-ramp/2} {supply} {first+hold+ramp/2} 0)
efirst x_n_first 0 vdd x_first 1

* data for the final edge, alternating before it and high until hold after it
vsettle x_final settle_mid pulse({supply} 0 {first+3*period/4-ramp/2} {ramp} {ramp} {period-ramp} {2*period} {edges/2})
vfinal settle_mid 0 pwl(0 0 {final+hold-ramp/2} 0 {final+hold+ramp/2} {-supply})
efinal x_n_final 0 vdd x_final 1

xfirst vdd 0 clk x_first x_n_first reset_b m_first m_n_first c_first gd8_master
xfinal vdd 0 clk x_final x_n_final reset_b m_final m_n_final c_final gd8_master

.control
set num_threads=1

* bisection on the hold time
* A trial passes when M falls by the trip drop during the high phase and M_N does not.
* The first trial holds data to the end of the high phase and must pass, the second
* changes it before the edge and must fail.
echo state floor_mV trip_ps hold_ps
foreach state first final
  set high = 1e-9
  set low = -100e-12
  set trial = 0
  while $high - $low > 1e-12
    if $trial = 0
      set hold = $high
    else
      if $trial = 1
        set hold = $low
      else
        let middle = ($high + $low)/2
        set hold = $&middle
      end
    end
    alterparam hold = $hold
    reset
    let stop = {$state} + period/2
    tran 5p $&stop
    let from = {$state}
    let to = {$state} + period/2 - ramp/2
    let level = supply - trip
    meas tran m_low min v(m_{$state}) from=$&from to=$&to
    meas tran m_n_low min v(m_n_{$state}) from=$&from to=$&to
    let pass = (m_low le level)*(m_n_low gt level)
    if $trial = 0
      if pass = 0
        set report = no_pass_when_held
        break
      end
      let start = {$state} - ramp/2
      meas tran floor_at find v(c_{$state}) at=$&start
      meas tran trip_at when v(m_{$state})=$&level fall=1 from=$&from
      let floor_mv = floor(1000*floor_at + 0.5)
      let trip_ps = floor((trip_at - {$state})/1p + 0.5)
      set floor_mv = $&floor_mv
      set trip_ps = $&trip_ps
    else
      if $trial = 1
        if pass = 1
          set report = passes_before_edge
          break
        end
      else
        if pass = 1
          set high = $hold
        else
          set low = $hold
        end
      end
    end
    let next = $trial + 1
    set trial = $&next
    destroy all
  end
  if $trial > 1
    let hold_ps = floor($high/1p + 0.5)
    set report = $&hold_ps
  end
  echo $state $floor_mv $trip_ps $report
end
.endc
.end
