gd8 flip-flop capture window and reset release under mismatch
* One run is one mismatch sample. Every flip-flop is clocked at the minimum widths. In the
* capture copy D is valid only from the setup time to the hold time, each widened by the
* guard, and inverted outside that window. In the release copies D is high and RESET_B
* is held low across a rising edge and released while CLK is high, early or late in the
* high phase. benches/mismatch.py counts every cycle on which Q is wrong.

* stated timing, as in benches/master.sp and benches/hold.sp
* Corners are told apart by their supply: 1.2 V is tt and 1.08 V is ss, hot or cold.
.param low_tt=350p low_ss=520p high_tt=1n high_ss=1.8n
.param setup_tt=100p setup_ss=150p hold_tt=350p hold_ss=550p recovery_tt=350p recovery_ss=500p
.param low={vdd > 1.14 ? low_tt : low_ss}
.param high={vdd > 1.14 ? high_tt : high_ss}
.param setup={vdd > 1.14 ? setup_tt : setup_ss}
.param hold={vdd > 1.14 ? hold_tt : hold_ss}
.param recovery={vdd > 1.14 ? recovery_tt : recovery_ss}

* guard on the setup and hold times
* The Liberty's setup and hold are bisected on the nominal cell, so a sample whose offset
* opposes the stored value fails at the bare window. The guard is added here only, never
* to the Liberty.
.param guard=150p

* sequence
.param ramp=50p cycles=18 first=1n
.param period={low + high}
.param stop={first + cycles*period + period}
.csparam stop={stop}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vrecovery recovery 0 {recovery}
vclk clk 0 pulse(0 {vdd} {first - ramp/2} {ramp} {ramp} {high - ramp} {period})

* capture with D valid only around each edge, bits 1 1 0 0
vbit bit 0 pulse({vdd} 0 {first + period + period/2 - ramp/2} {ramp} {ramp} {2*period - ramp} {4*period})
vwindow window 0 pulse(0 {vdd} {first - setup - guard - ramp/2} {ramp} {ramp} {setup + hold + 2*guard - ramp} {period})
bd_capture d_capture 0 v={vdd} - abs(v(bit) - v(window))
xcapture_gd8_dffr_1 d_capture clk high q_capture_gd8_dffr_1 qn_capture_gd8_dffr_1 vdd 0 gd8_dffr_1
ccapture_gd8_dffr_1 q_capture_gd8_dffr_1 0 5f

* reset held across an edge, released at 15% and 50% of the cycle, every sixth cycle
vreset_15 reset_15 0 pulse({vdd} 0 {first + 2.6*period - ramp/2} {ramp} {ramp} {0.55*period - ramp} {6*period})
vreset_50 reset_50 0 pulse({vdd} 0 {first + 2.6*period - ramp/2} {ramp} {ramp} {0.9*period - ramp} {6*period})
xr15_gd8_dffr_1 high clk reset_15 q_r15_gd8_dffr_1 qn_r15_gd8_dffr_1 vdd 0 gd8_dffr_1
cr15_gd8_dffr_1 q_r15_gd8_dffr_1 0 5f
xr50_gd8_dffr_1 high clk reset_50 q_r50_gd8_dffr_1 qn_r50_gd8_dffr_1 vdd 0 gd8_dffr_1
cr50_gd8_dffr_1 q_r50_gd8_dffr_1 0 5f

.control
set wr_vecnames
set wr_singlescale
set noaskquit
tran 10p $&stop
wrdata mismatch_capture.txt v(clk) v(d_capture) v(q_capture_gd8_dffr_1)
wrdata mismatch_reset.txt v(recovery) v(clk) v(reset_15) v(q_r15_gd8_dffr_1) v(reset_50) v(q_r50_gd8_dffr_1)
.endc
.end
