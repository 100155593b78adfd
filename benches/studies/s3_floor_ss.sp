S3 evaluation history with and without the NMOS beside P5, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include master_stage.inc
.temp 125
.option reltol=1e-4 noinit

.param supply=1.08 first=1n period=2n ramp=50p edges=40 trip=0.45
.csparam supply={supply} first={first} period={period} ramp={ramp} edges={edges} trip={trip}

vdd vdd 0 {supply}
vreset reset_b 0 {supply}
vclk_plain clk_plain 0 pulse(0 {supply} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vclk_clear clk_clear 0 pulse(0 {supply} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vclk_n clk_n 0 pulse({supply} 0 {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})

* data alternating, high on even edges
vx x 0 pulse({supply} 0 {first+3*period/4-ramp/2} {ramp} {ramp} {period-ramp} {2*period})
ex x_n 0 vdd x 1

xplain vdd 0 clk_plain x x_n reset_b m_plain m_n_plain c_plain gd8_master
xclear vdd 0 clk_clear clk_n x x_n reset_b m_clear m_n_clear c_clear gd8_master_clear

.control
set num_threads=1
let step = 5p
let stop = first + (edges + 0.5)*period
tran $&step $&stop

* clock charge per cycle
* A CLK driver draws the charge it delivers on its rising edge from its own supply, so we
* count only the positive part of each clock source's current.
let from = first + (edges - 2)*period - period/4
let to = from + 2*period
let q_plain = -i(vclk_plain)*(-i(vclk_plain) gt 0)
let q_clear = -i(vclk_clear)*(-i(vclk_clear) gt 0) - i(vclk_n)*(-i(vclk_n) gt 0)
meas tran charge_plain integ q_plain from=$&from to=$&to
meas tran charge_clear integ q_clear from=$&from to=$&to
let plain_fj = floor(supply*charge_plain/2e-16 + 0.5)/10
let clear_fj = floor(supply*charge_clear/2e-16 + 0.5)/10
echo clock energy per cycle in fJ plain $&plain_fj with CLK_N NMOS $&clear_fj

linearize v(m_plain) v(m_n_plain) v(c_plain) v(m_clear) v(m_n_clear) v(c_clear)

* per-edge table
foreach variant plain clear
  echo
  echo variant $variant
  echo edge floor_mV change_uV swing_mV trip_ps
  let previous = 0
  let settled = -1
  let n = 0
  while n <= edges
    let edge = first + n*period
    let start = floor((edge - ramp/2)/step + 0.5)
    let finish = floor((edge + period/2 - ramp/2)/step + 0.5)
    let side = v(m_{$variant})
    if n % 2 = 1
      let side = v(m_n_{$variant})
    end
    let level = v(c_{$variant})[start]
    let floor_mv = floor(1000*level + 0.5)
    let change_uv = floor(1e6*abs(level - previous) + 0.5)
    let swing_mv = floor(1000*(supply - side[finish]) + 0.5)
    let below = side[start,finish] lt (supply - trip)
    let count = mean(below)*length(below)
    set change = $&change_uv
    if n = 0
      set change = -
    end
    if count > 0
      let trip_ps = floor(((finish - count + 1)*step - edge)/1p + 0.5)
      echo $&n $&floor_mv $change $&swing_mv $&trip_ps
    else
      echo $&n $&floor_mv $change $&swing_mv never
    end
    if settled < 0
      if n > 0
        if change_uv < 1000
          let settled = n
        end
      end
    end
    let previous = level
    let n = n + 1
  end
  echo settled at edge $&settled
end
.endc
.end
