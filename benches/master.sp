gd8 master stage in the settled state
* Every flip-flop is clocked at the minimum CLK low width until node C settles, 30% short
* of it, with D moved to its setup and hold times, and from a DC start. A forced copy
* finds the slave's trip level, a forced ramp on M gives CL by charge, and replicas give
* Vtn and C1. benches/master.py turns the data into the figures.
* Each flip-flop names its master nodes M, M_N and C, and its latch drives Q and Q_N.

* stated timing, later taken from the Liberty
* Corners are told apart by their supply: 1.2 V is tt and 1.08 V is ss, hot or cold.
.param low_tt=350p low_ss=520p high_tt=1n high_ss=1.8n
.param setup_tt=100p setup_ss=150p hold_tt=350p hold_ss=550p
.param low={vdd > 1.14 ? low_tt : low_ss}
.param high={vdd > 1.14 ? high_tt : high_ss}
.param setup={vdd > 1.14 ? setup_tt : setup_ss}
.param hold={vdd > 1.14 ? hold_tt : hold_ss}

* sequence
.param ramp=50p cycles=80 first=1n
.param period={low + high}
.param short_low={0.7*low} short_period={short_low + high}
.param stop={first + cycles*period + period}

* forced levels
* The target swing is 0.40 V at ss. At tt it is the swing that C1 sized by Eq. (1) at ss
* gives there, 0.43 V in benches/studies/eq1.py with C1 at 0.77 / 0.89 um.
.param swing_target_tt=0.43 swing_target_ss=0.4 trip_step=10m
.param swing_target={vdd > 1.14 ? swing_target_tt : swing_target_ss}
.param load_edge={first + 2*period} load_start={load_edge + 1.5n}

* replicas, drawn as the sense inputs and C1 of gd8_dffr_1
.param vtn_drain=50m c1_ramp=20n

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* train at the minimum low width
vclk clk 0 pulse(0 {vdd} {first - ramp/2} {ramp} {ramp} {high - ramp} {period})
vd d 0 pulse({vdd} 0 {first + high + low/2 - ramp/2} {ramp} {ramp} {period - ramp} {2*period})
xtrain_gd8_dffr_1 d clk high q_train_gd8_dffr_1 qn_train_gd8_dffr_1 vdd 0 gd8_dffr_1
ctrain_gd8_dffr_1 q_train_gd8_dffr_1 0 5f

* train 30% short of it
vclk_short clk_short 0 pulse(0 {vdd} {first - ramp/2} {ramp} {ramp} {high - ramp} {short_period})
vd_short d_short 0 pulse({vdd} 0 {first + high + short_low/2 - ramp/2} {ramp} {ramp} {short_period - ramp} {2*short_period})
xshort_gd8_dffr_1 d_short clk_short high q_short_gd8_dffr_1 qn_short_gd8_dffr_1 vdd 0 gd8_dffr_1
cshort_gd8_dffr_1 q_short_gd8_dffr_1 0 5f

* capture with D valid only from the setup time to the hold time
* D follows the bits 1 1 0 0 inside that window and their inverse outside it.
vbit bit 0 pulse({vdd} 0 {first + period + period/2 - ramp/2} {ramp} {ramp} {2*period - ramp} {4*period})
vwindow window 0 pulse(0 {vdd} {first - setup - ramp/2} {ramp} {ramp} {setup + hold - ramp} {period})
bd_capture d_capture 0 v={vdd} - abs(v(bit) - v(window))
xcapture_gd8_dffr_1 d_capture clk high q_capture_gd8_dffr_1 qn_capture_gd8_dffr_1 vdd 0 gd8_dffr_1
ccapture_gd8_dffr_1 q_capture_gd8_dffr_1 0 5f

* one edge from DC, Q rising and Q falling
vclk_dc clk_dc 0 pwl(0 0 {first - ramp/2} 0 {first + ramp/2} {vdd})
xrise_gd8_dffr_1 high clk_dc high q_rise_gd8_dffr_1 qn_rise_gd8_dffr_1 vdd 0 gd8_dffr_1
crise_gd8_dffr_1 q_rise_gd8_dffr_1 0 5f
xfall_gd8_dffr_1 0 clk_dc high q_fall_gd8_dffr_1 qn_fall_gd8_dffr_1 vdd 0 gd8_dffr_1
cfall_gd8_dffr_1 q_fall_gd8_dffr_1 0 5f
* The operating point holds each latch in its starting state, and the transient lets go.
.ic v(q_rise_gd8_dffr_1)=0 v(qn_rise_gd8_dffr_1)={vdd} v(q_fall_gd8_dffr_1)={vdd} v(qn_fall_gd8_dffr_1)=0

* slave trip, M or M_N forced one step lower on every cycle
* The staircase moves in the first 5% of each cycle, from the middle of the low phase,
* and is continuous so that the solver keeps its time step.
btrip_stair trip_stair 0 v=max(0, floor((time - {first - low/2})/{period}) - 1 + min(1, 20*((time - {first - low/2})/{period} - floor((time - {first - low/2})/{period}))))
btrip_set xtripset_gd8_dffr_1.m 0 v={vdd} - {trip_step}*v(trip_stair)
vtrip_set xtripset_gd8_dffr_1.m_n 0 {vdd}
xtripset_gd8_dffr_1 0 clk high q_tripset_gd8_dffr_1 qn_tripset_gd8_dffr_1 vdd 0 gd8_dffr_1
ctripset_gd8_dffr_1 q_tripset_gd8_dffr_1 0 5f
btrip_reset xtripreset_gd8_dffr_1.m_n 0 v={vdd} - {trip_step}*v(trip_stair)
vtrip_reset xtripreset_gd8_dffr_1.m 0 {vdd}
xtripreset_gd8_dffr_1 0 clk high q_tripreset_gd8_dffr_1 qn_tripreset_gd8_dffr_1 vdd 0 gd8_dffr_1
ctripreset_gd8_dffr_1 q_tripreset_gd8_dffr_1 0 5f

* CL by charge, with N1 off and M_N held high
* CLK rises once and stays high, so that the sense stage has long settled when M moves.
vclk_load clk_load 0 pwl(0 0 {load_edge - ramp/2} 0 {load_edge + ramp/2} {vdd})
vload_gd8_dffr_1 xload_gd8_dffr_1.m 0 pwl(0 {vdd} {load_start} {vdd} {load_start + 200p} {vdd - swing_target} {load_start + 600p} {vdd - swing_target} {load_start + 700p} {vdd})
vload_high_gd8_dffr_1 xload_gd8_dffr_1.m_n 0 {vdd}
xload_gd8_dffr_1 0 clk_load high q_load_gd8_dffr_1 qn_load_gd8_dffr_1 vdd 0 gd8_dffr_1
cload_gd8_dffr_1 q_load_gd8_dffr_1 0 5f

.csparam stop={stop}

* threshold replicas of the NMOS that M and M_N drive, gate ramped slowly
vvtn_gate vtn_gate 0 pwl(0 0 {stop} 0.8)
vvtn_m_gd8_dffr_1 vtn_m_gd8_dffr_1 0 {vtn_drain}
xvtn_m_gd8_dffr_1 vtn_m_gd8_dffr_1 vtn_gate 0 0 sg13_lv_nmos w=0.5u l=0.3u ng=1
vvtn_m_n_gd8_dffr_1 vtn_m_n_gd8_dffr_1 0 {vtn_drain}
xvtn_m_n_gd8_dffr_1 vtn_m_n_gd8_dffr_1 vtn_gate 0 0 sg13_lv_nmos w=0.5u l=0.3u ng=1

* C1 replica, its channel side ramped from VSS to VDD
vc1_gd8_dffr_1 c1_gd8_dffr_1 0 pwl(0 0 {c1_ramp} {vdd})
xc1_gd8_dffr_1 c1_gd8_dffr_1 vdd c1_gd8_dffr_1 0 sg13_lv_nmos w=0.77u l=2.5u ng=1

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* trains
tran 10p $&stop
wrdata master_train.txt v(clk) v(d) v(xtrain_gd8_dffr_1.c) v(xtrain_gd8_dffr_1.m) v(xtrain_gd8_dffr_1.m_n) v(q_train_gd8_dffr_1)
wrdata master_short.txt v(clk_short) v(d_short) v(q_short_gd8_dffr_1) v(xshort_gd8_dffr_1.c)
wrdata master_capture.txt v(clk) v(d_capture) v(q_capture_gd8_dffr_1)
wrdata master_dc.txt v(clk_dc) v(q_rise_gd8_dffr_1) v(q_fall_gd8_dffr_1)
wrdata master_trip.txt v(clk) v(xtripset_gd8_dffr_1.m) v(q_tripset_gd8_dffr_1) v(xtripreset_gd8_dffr_1.m_n) v(q_tripreset_gd8_dffr_1)
wrdata master_vtn.txt v(vtn_gate) i(vvtn_m_gd8_dffr_1) i(vvtn_m_n_gd8_dffr_1)
wrdata master_load.txt v(xload_gd8_dffr_1.m) i(vload_gd8_dffr_1)
wrdata master_c1.txt v(c1_gd8_dffr_1) i(vc1_gd8_dffr_1)
.endc
.end
