gd8 flip-flop output held while CLK is high
* Every flip-flop stores a value on a first edge and waits through a long low phase, then
* is clocked at the minimum widths. In the D copies, D leaves the stored value after the
* hold time, in the middle of the high phase or near its end, and returns before the next
* setup time. In the reset copies D is high and RESET_B is asserted for one and a half
* periods every eighth cycle, at four points of the cycle and so that it is released the
* recovery time before an edge. benches/hold.py measures how
* far Q strays where it must stay put, and checks that the first edge at least the
* recovery time after each release stores D.

* stated timing, as in benches/master.sp
* Corners are told apart by their supply: 1.2 V is tt and 1.08 V is ss, hot or cold.
.param low_tt=350p low_ss=520p high_tt=1n high_ss=1.8n
.param hold_tt=350p hold_ss=550p recovery_tt=350p recovery_ss=500p
.param low={vdd > 1.14 ? low_tt : low_ss}
.param high={vdd > 1.14 ? high_tt : high_ss}
.param hold={vdd > 1.14 ? hold_tt : hold_ss}
.param recovery={vdd > 1.14 ? recovery_tt : recovery_ss}

* sequence
.param ramp=50p cycles=32 first=3n release=0.2n wait=20n
.param period={low + high}
.param start={first + high + wait}
.param stop={start + cycles*period}
.param back={high + low/2}
.csparam stop={stop}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vreset_b reset_b 0 pwl(0 0 {release} 0 {release + ramp} {vdd})
* the recovery time as a vector, so that the post reads it from the table
vrecovery recovery 0 {recovery}

* one edge, a long low phase, then the train
vclk_first clk_first 0 pwl(0 0 {first - ramp/2} 0 {first + ramp/2} {vdd} {first + high - ramp/2} {vdd} {first + high + ramp/2} 0)
vclk_train clk_train 0 pulse(0 {vdd} {start - ramp/2} {ramp} {ramp} {high - ramp} {period})
bclk clk 0 v=v(clk_first) + v(clk_train)

* D away from the stored value from the hold time, the middle or the end of the high phase
vaway_hold away_hold 0 pulse(0 {vdd} {start + hold - ramp/2} {ramp} {ramp} {back - hold - ramp} {period})
vaway_middle away_middle 0 pulse(0 {vdd} {start + high/2 - ramp/2} {ramp} {ramp} {back - high/2 - ramp} {period})
vaway_end away_end 0 pulse(0 {vdd} {start + high - 150p} {ramp} {ramp} {back - high + 100p} {period})
bd1_hold d1_hold 0 v={vdd} - v(away_hold)
bd1_middle d1_middle 0 v={vdd} - v(away_middle)
bd1_end d1_end 0 v={vdd} - v(away_end)

xd1_hold_gd8_dffr_1 d1_hold clk reset_b q_d1_hold_gd8_dffr_1 qn_d1_hold_gd8_dffr_1 vdd 0 gd8_dffr_1
cd1_hold_gd8_dffr_1 q_d1_hold_gd8_dffr_1 0 5f
xd1_middle_gd8_dffr_1 d1_middle clk reset_b q_d1_middle_gd8_dffr_1 qn_d1_middle_gd8_dffr_1 vdd 0 gd8_dffr_1
cd1_middle_gd8_dffr_1 q_d1_middle_gd8_dffr_1 0 5f
xd1_end_gd8_dffr_1 d1_end clk reset_b q_d1_end_gd8_dffr_1 qn_d1_end_gd8_dffr_1 vdd 0 gd8_dffr_1
cd1_end_gd8_dffr_1 q_d1_end_gd8_dffr_1 0 5f
xd0_hold_gd8_dffr_1 away_hold clk reset_b q_d0_hold_gd8_dffr_1 qn_d0_hold_gd8_dffr_1 vdd 0 gd8_dffr_1
cd0_hold_gd8_dffr_1 q_d0_hold_gd8_dffr_1 0 5f
xd0_middle_gd8_dffr_1 away_middle clk reset_b q_d0_middle_gd8_dffr_1 qn_d0_middle_gd8_dffr_1 vdd 0 gd8_dffr_1
cd0_middle_gd8_dffr_1 q_d0_middle_gd8_dffr_1 0 5f
xd0_end_gd8_dffr_1 away_end clk reset_b q_d0_end_gd8_dffr_1 qn_d0_end_gd8_dffr_1 vdd 0 gd8_dffr_1
cd0_end_gd8_dffr_1 q_d0_end_gd8_dffr_1 0 5f

* reset asserted at 15%, 40%, 65% and 90% of the cycle, from the third cycle of the train
vreset_15 reset_15 0 pulse({vdd} 0 {start + 2.15*period - ramp/2} {ramp} {ramp} {1.5*period - ramp} {8*period})
vreset_40 reset_40 0 pulse({vdd} 0 {start + 2.40*period - ramp/2} {ramp} {ramp} {1.5*period - ramp} {8*period})
vreset_65 reset_65 0 pulse({vdd} 0 {start + 2.65*period - ramp/2} {ramp} {ramp} {1.5*period - ramp} {8*period})
vreset_90 reset_90 0 pulse({vdd} 0 {start + 2.90*period - ramp/2} {ramp} {ramp} {1.5*period - ramp} {8*period})
xr15_gd8_dffr_1 high clk reset_15 q_r15_gd8_dffr_1 qn_r15_gd8_dffr_1 vdd 0 gd8_dffr_1
cr15_gd8_dffr_1 q_r15_gd8_dffr_1 0 5f
xr40_gd8_dffr_1 high clk reset_40 q_r40_gd8_dffr_1 qn_r40_gd8_dffr_1 vdd 0 gd8_dffr_1
cr40_gd8_dffr_1 q_r40_gd8_dffr_1 0 5f
xr65_gd8_dffr_1 high clk reset_65 q_r65_gd8_dffr_1 qn_r65_gd8_dffr_1 vdd 0 gd8_dffr_1
cr65_gd8_dffr_1 q_r65_gd8_dffr_1 0 5f
xr90_gd8_dffr_1 high clk reset_90 q_r90_gd8_dffr_1 qn_r90_gd8_dffr_1 vdd 0 gd8_dffr_1
cr90_gd8_dffr_1 q_r90_gd8_dffr_1 0 5f

* reset released exactly the recovery time before an edge, every eighth cycle
vreset_0 reset_0 0 pulse({vdd} 0 {start + 2.5*period - recovery - ramp/2} {ramp} {ramp} {1.5*period - ramp} {8*period})
xr0_gd8_dffr_1 high clk reset_0 q_r0_gd8_dffr_1 qn_r0_gd8_dffr_1 vdd 0 gd8_dffr_1
cr0_gd8_dffr_1 q_r0_gd8_dffr_1 0 5f

.control
set wr_vecnames
set wr_singlescale
set noaskquit
tran 10p $&stop
wrdata hold_d.txt v(clk) v(clk_train) v(q_d1_hold_gd8_dffr_1) v(q_d1_middle_gd8_dffr_1) v(q_d1_end_gd8_dffr_1) v(q_d0_hold_gd8_dffr_1) v(q_d0_middle_gd8_dffr_1) v(q_d0_end_gd8_dffr_1)
wrdata hold_reset.txt v(recovery) v(clk) v(reset_15) v(q_r15_gd8_dffr_1) v(reset_40) v(q_r40_gd8_dffr_1) v(reset_65) v(q_r65_gd8_dffr_1) v(reset_90) v(q_r90_gd8_dffr_1) v(reset_0) v(q_r0_gd8_dffr_1)
.endc
.end
