Master and slave of gd8_dffr_1
==============================

gd8_dffr_1 is a rising-edge D flip-flop with an asynchronous active-low reset. Its master
is the H-MDyCML stage of the reference paper (Hybrid Dynamic CML with Modified Current
Source, section 3, Fig. 5), sized again for sg13_lv devices at 1.2 V, and its slave is a
clocked differential sense stage followed by a static NAND latch. This note explains the
circuit to a new colleague, shows why it is sized as it is, and gives every figure of the
master rows on the schematic. The schematic is ``cells/gd8_dffr_1.spice``. Nothing of it
is laid out yet.

Operation
---------

D reaches the master as X (through two inverters) and X_N (through one). While CLK is
low, P1 and P2 hold M and M_N at VDD and P5 pulls node C down towards VSS. P5 is a PMOS,
so it gets C only to about its own threshold, raised by the body effect, and it gets
there along a subthreshold tail. When CLK rises, N3 joins the tail of the pair N1 and N2
to C, and the side whose gate is high shares its charge with C1. That side falls by the
swing, and the keeper P3 or P4 holds the other side up. No device on C or in the pair is
gated by an inverted clock.

The slave resolves M against M_N once the master has had time to develop its swing.
CLK_D, a copy of CLK that rises late through a long PMOS and falls at once, clocks a
sense stage whose inputs are the NMOS XS7 (gate M) and XS8 (gate M_N). The stage
pulls S_B low when M is the lower side and R_B low when M_N is, and the NAND latch
turns that into Q and Q_N. When CLK falls, CLK_D falls with it, the sense stage
precharges both outputs and both inner nodes high, and the latch holds.

RESET_B low pulls M, M_N, C and S_B to VDD, cuts P5 through N4 and the sense stage
through XS10, and forces the latch to Q = 0. With C high the pair cannot conduct, so a
release while CLK is high leaves M and M_N equal. XS7 is drawn 0.01 um wider than XS8,
so the sense stage then resolves towards Q = 0, and Q stays low until the next edge.

.. list-table:: Devices, sg13_lv only
   :header-rows: 1
   :widths: 18 22 60

   * - device
     - W / L, um
     - role
   * - XI1, XI2
     - 0.42 and 0.62 / 0.13
     - X_N = !D and X = D
   * - XP1, XP2
     - 0.3 / 0.13
     - precharge of M and M_N, gate CLK
   * - XP3, XP4
     - 0.5 / 0.13
     - cross-coupled keepers
   * - XN1, XN2
     - 0.77 / 0.3
     - pair, gates X and X_N
   * - XN3
     - 0.77 / 0.3
     - evaluation switch, gate CLK
   * - XP5
     - 3 / 0.3
     - PMOS-clocked source on C
   * - XN4
     - 0.77 / 0.13
     - series cut-off under P5, gate RESET_B
   * - XC1
     - 4 / 1
     - NMOS capacitor on C, gate at VDD
   * - XP6, XP7, XP8
     - 0.3 / 0.13
     - reset of C, M and M_N
   * - XD1, XD2
     - 0.3 and 0.15 / 0.13, XD2P 0.15 / 0.7
     - CLK_D, slow to rise through the long XD2P
   * - XS1 to XS6
     - 0.5, 0.3 / 0.13
     - cross-coupled sense pair and output precharge
   * - XS7, XS8
     - 0.31 and 0.3 / 0.3
     - sense inputs, gates M and M_N
   * - XS9, XS10
     - 0.8 / 0.13
     - sense tail, gates CLK_D and RESET_B
   * - XS11, XS12, XS13
     - 0.3 / 0.13
     - reset of S_B, precharge of the inner nodes
   * - XL1 to XL5
     - 0.6 and 0.42 / 0.13
     - NAND latch with reset
   * - XO1, XO2
     - 0.74 and 1.12 / 0.13
     - output inverters

The cell has 48 devices, with 16.2 um of NMOS and 13.5 um of PMOS width, against 34
devices, 9.4 um and 11.8 um in sg13g2_dfrbp_1.

Headroom
--------

Node C starts each evaluation at its floor and must stay below VDD less the threshold of
the pair, which the body effect raises because the pair's source sits at C. The
window is narrow at 1.2 V and narrower at 1.08 V. The pair, N3, P5 and the sense inputs
are drawn at L = 0.3 um for their lower threshold.

.. list-table:: Vtn of the sense inputs at their drawn W and L (100 nA x W/L, 50 mV drain bias, source and bulk at VSS); ``benches/studies/threshold_*.sp``
   :header-rows: 1
   :widths: 40 20 20 20

   * - device
     - tt, 25 C
     - ss, 125 C
     - ss, -40 C
   * - XS7, 0.31 / 0.3 um
     - 0.304 V
     - 0.292 V
     - 0.425 V
   * - XS8, 0.3 / 0.3 um
     - 0.303 V
     - 0.292 V
     - 0.425 V

.. list-table:: Floor of C at the clock edge against the CLK low phase, settled; ``benches/studies/floor_tt.sp`` and ``floor_ss.sp``
   :header-rows: 1
   :widths: 40 30 30

   * - low phase
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
   * - least legal, 210 ps at tt and 400 ps at ss
     - 0.619 V
     - 0.541 V
   * - 2 ns
     - 0.494 V
     - 0.459 V
   * - 10 ns
     - 0.438 V
     - 0.391 V
   * - 1 us
     - 0.312 V
     - 0.232 V

The high phase is the master bench's, 0.8 ns at tt and 1.2 ns at ss, and D alternates.
A longer low phase lowers the floor by 60 to 80 mV per decade of time, so the first
evaluation after a long wait is always the strongest. The master is sized for the
settled state at the least low phase. Taking the threshold at zero body bias, the window
between the settled floor and VDD less Vtn is 0.28 V at tt, 0.25 V at ss and 0.10 V at
ss and -40 C, and the body effect of the pair narrows it further.

.. list-table:: Floor and swing against cycle count at the least low width, from a DC start; ``signoff sim signoff/gd8.toml master --schematic``, post logs
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cycle
     - floor, tt
     - swing, tt
     - floor, ss
     - swing, ss
     - floor, ss -40 C
     - swing, ss -40 C
   * - 0
     - 0.275 V
     - 0.813 V
     - 0.183 V
     - 0.784 V
     - 0.317 V
     - 0.674 V
   * - 1
     - 0.361 V
     - 0.748 V
     - 0.271 V
     - 0.716 V
     - 0.383 V
     - 0.623 V
   * - 2
     - 0.427 V
     - 0.694 V
     - 0.339 V
     - 0.659 V
     - 0.431 V
     - 0.585 V
   * - 4
     - 0.530 V
     - 0.608 V
     - 0.448 V
     - 0.568 V
     - 0.503 V
     - 0.335 V
   * - 8
     - 0.609 V
     - 0.525 V
     - 0.533 V
     - 0.483 V
     - 0.545 V
     - 0.209 V
   * - 16
     - 0.619 V
     - 0.510 V
     - 0.542 V
     - 0.468 V
     - 0.553 V
     - 0.205 V
   * - 64
     - 0.619 V
     - 0.510 V
     - 0.542 V
     - 0.468 V
     - 0.554 V
     - 0.205 V

The first edge from DC swings 0.81 V at tt and the settled state 0.51 V, and the floor
settles on cycle 12 at every corner. A bench that judged only the first edges would see
a swing 60% larger than the settled one.

Slave choice
------------

A static NAND slave cannot be set by the settled swing at all (Design review of the gd8
plan, finding R1). Of the two candidates that the plan names, we took the sense stage.

A ratioed latch set by a PMOS gated by M needs its set device to overpower the latch's
pull-down while its gate drive is only the swing. ``benches/studies/ratioed_*.sp``
measures both currents. With the gate 0.30 V below VDD, where the slave margin asks the
latch to trip, a 1 um by 0.3 um PMOS carries 41 nA at tt and 128 nA at ss, and even at
0.40 V only 530 nA and 780 nA. The weakest pull-down a latch might hold with, 0.15 um by
1 um, carries 18.1 uA at tt and 8.8 uA at ss. The set device would have to be 443 um wide
at tt to trip at the margin, and 11 to 34 um just to match the pull-down at 0.40 V. Its
delay would also follow the swing almost exponentially, so the settled clock-to-Q could
not stay within 5% of the first edge's.

The sense stage compares M with M_N, so it stores a one as soon as M is 90 mV below M_N
at tt and 140 mV at ss, well inside the swing, and its decision time is set by CLK_D
rather than by the swing. It costs 17 devices
(XD1, XD2 and XS1 to XS13) and its CLK load is the input of XD1, 0.45 um of gate.
``benches/studies/clock_*.sp`` measures the whole CLK pin at 7.4 fF at tt and 7.1 fF at
ss, against 3.7 fF and 3.6 fF for sg13g2_dfrbp_1, and P5 is most of it.

Two details came from simulation. The sense stage first had no precharge on its inner
nodes. A decision then left one inner node low, which tipped the next weak decision the
same way, and after a reset the cell kept Q low for many edges. XS12 and XS13 precharge
both inner nodes. The delayed clock first used a slow inverter in both directions, and
its late fall left the sense stage without a precharge phase at short low phases; XD2
now falls through a fast NMOS.

Benches
-------

``benches/master.sp`` and ``benches/hold.sp`` are signoff bench decks, run on every
flip-flop of the library. Each writes its waveforms to tables, and ``benches/master.py``
and ``benches/hold.py`` turn them into the figures that the specification's rows name,
the least or worst over the flip-flops. Until the Liberty exists, the decks state the
timing that it will later give.

.. list-table:: Stated timing
   :header-rows: 1
   :widths: 40 30 30

   * - value
     - tt
     - ss
   * - CLK low, min_pulse_width
     - 210 ps
     - 400 ps
   * - CLK high
     - 0.8 ns
     - 1.2 ns
   * - setup
     - 100 ps
     - 150 ps
   * - hold
     - 200 ps
     - 500 ps

The low widths are the shortest that work in the settled state with margin enough that
70% of them fails, and the high widths and the setup and hold times pass the capture
copy. All come from ``benches/studies/sweep.py`` on the schematic.

.. list-table:: Trials of ``sweep.py``; misses from the 20th cycle on for the widths, and after the first cycle of 40 for the window
   :header-rows: 1
   :widths: 20 50 30

   * - corner
     - trial
     - result
   * - tt
     - low 147, 180 and 210 ps, high 0.8 ns
     - 12 missed, none, none
   * - ss
     - low 280, 350 and 400 ps, high 1.2 ns
     - 12 missed, none, none
   * - tt
     - setup and hold 100 and 200 ps, 100 and 100 ps, 50 and 200 ps
     - none, 20 missed, 20 missed
   * - ss
     - setup and hold 150 and 500 ps, 150 and 350 ps, 75 and 500 ps
     - none, 19 missed, 19 missed

70% of 210 ps is 147 ps and 70% of 400 ps is 280 ps, so each corner's stated width works
and fails 30% short of it. The swing at the stated width is 0.508 V at tt and 0.467 V at
ss. The hold times are long against the kit's, because D must stay until the sense stage
has decided. The characteriser will bisect all of these properly.

``master.sp`` starts every copy from DC with RESET_B high and runs 80 cycles:

- a train at the least low width with D alternating, for the floor, the swing, the
  pulse errors and the settled clock-to-Q;
- the same train 30% short of it, for the short-pulse errors;
- a train whose D is valid only from the setup time to the hold time and inverted
  outside that window, for the capture errors;
- one edge from DC with Q rising and one with Q falling, the latch held in its starting
  state by ``.ic`` during the operating point;
- two copies whose M or M_N is forced one 10 mV step lower every cycle, for the slave's
  trip level;
- a copy whose M is forced down by the target swing while N1 is off, for CL by charge;
- replicas of the sense inputs and of C1, for Vtn and for C1 by charge over its real
  excursion.

The settled cycle is the first whose floor moved by less than 1 mV, and the bench fails
if that takes more than 64 cycles. The swing, the pulse errors and the clock-to-Q are
taken over the 16 cycles from there.

``hold.sp`` stores a value on a first edge, waits 20 ns with CLK low and then clocks 32
cycles at the least widths. In six copies D leaves the stored value at the hold time, in
the middle of the high phase or 150 ps before its end, and comes back before the next
setup time. Q must not move at all. In four more D is high and RESET_B is asserted for
one and a half periods every eighth cycle, starting at 15%, 40%, 65% or 90% of the
cycle. Q must be low at each release and stay low until the next rising edge, and the
bench counts the rising edges that Q then takes to store D again.

Results on the schematic
------------------------

.. list-table:: Rows on the schematic; ``signoff run signoff/gd8.toml``, spec check, and the post logs under ``build/signoff/gd8/spec``
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - row, figure
     - limit
     - tt
     - ss
     - ss, -40 C
     - status
   * - ``master_swing``, swing_V
     - at least 0.40 V
     - 0.509 V
     - 0.467 V
     - 0.201 V
     - met, cold missed
   * - ``master_swing_margin``, swing_margin_V
     - at least 0.03 V
     - 0.204 V
     - 0.175 V
     - -0.224 V
     - met
   * - ``slave_margin``, trip_margin_V
     - at least 0.10 V
     - 0.419 V
     - 0.327 V
     - 0.121 V
     - met
   * - ``capture``, capture_errors
     - at most 0
     - 0
     - 0
     - 0
     - met
   * - ``pulse_width_works``, pulse_errors
     - at most 0
     - 0
     - 0
     - 8
     - met
   * - ``pulse_width_tight``, short_pulse_errors
     - at least 1
     - 8
     - 8
     - 8
     - met
   * - ``history``, clk_to_q_spread_pct
     - at most 5%
     - 2.8%
     - 1.3%
     - not measured
     - met
   * - ``c1_sizing``, c1_eq1_error_pct
     - at most 20%, tt only
     - 1182%
     - 578%
     - 322%
     - missed
   * - ``q_disturbance``, q_disturb_pct
     - under 10% of VDD
     - 0.099%
     - 0.095%
     -
     - met

.. list-table:: Context from the same runs
   :header-rows: 1
   :widths: 40 20 20 20

   * - quantity
     - tt
     - ss
     - ss, -40 C
   * - settled on cycle
     - 12
     - 12
     - 12
   * - floor of C, settled
     - 0.619 V
     - 0.542 V
     - 0.554 V
   * - droop of the high side at the end of the high phase
     - 0.256 V
     - 0.191 V
     - 0.210 V
   * - Vtn of the sense inputs
     - 0.305 V
     - 0.293 V
     - 0.426 V
   * - slave trip level, M with M_N at VDD
     - 1.11 V
     - 0.94 V
     - 1.00 V
   * - CL by charge
     - 1.77 fF
     - 2.37 fF
     - 3.35 fF
   * - C1 by charge over its excursion
     - 50.3 fF
     - 46.5 fF
     - 44.8 fF
   * - C1 from Eq. (1) at 0.40 V
     - 3.9 fF
     - 6.8 fF
     - 10.6 fF
   * - swing from Eq. (1) with the measured C1, CL and floor
     - 0.561 V
     - 0.512 V
     - 0.490 V
   * - clock-to-Q settled, rise and fall
     - 905 and 783 ps
     - 1522 and 1327 ps
     - no capture
   * - clock-to-Q from DC, rise and fall
     - 881 and 762 ps
     - 1505 and 1310 ps
     -

Every binding row but ``c1_sizing`` is met on the schematic at tt and ss. The stretch
corner is missed, as the plan expects of the slow cold corner: at -40 C the sense inputs'
threshold rises to 0.43 V, the master swings only 0.20 V and the settled train misses
every cycle that should store a one.

The trip level is where the sense stage still stores a one with M forced below M_N. It
sits 90 mV below VDD at tt and 140 mV at ss rather than a few millivolts. We take it
that the decision happens within a fixed time of CLK_D and the designed 0.01 um offset
must be overcome in that time, but we have not simulated that apart. The high side droops by up to a quarter of a volt when the sense
stage fires and couples into M and M_N through XS7 and XS8, and the keepers bring it
back during the rest of the high phase.

The settled clock-to-Q is long, 0.9 ns at tt and 1.5 ns at ss, since the sense stage
waits for the master. It is also why the history row holds: the wait is set by CLK_D,
not by the swing, so the settled and DC-start delays differ by under 3%.

Eq. (1) is the second calculation of the swing. With the measured C1, CL and floor it
predicts 0.561 V at tt and 0.512 V at ss, against 0.509 V and 0.467 V simulated, about
10% high in both, which we put down to the tail's charge and the keepers. C1 by charge,
50.3 fF at tt, is the second calculation's other side: the oxide capacitance of a 4 um
by 1 um gate from the model card's oxide thickness, 2.24 nm, is 61.7 fF, and the charge
figure is 19% lower, about what the inversion layer and the gate depletion add to the
oxide thickness. The threshold replicas of the bench, 0.305 V and 0.293 V, agree with
the separate DC sweep of ``threshold_*.sp`` to 1 mV.

After a release of RESET_B the hold bench counts how many rising edges Q takes to store
D again. At the least widths it is up to 4 at tt and ss. Reset leaves C at VDD, and P5
brings it back to its floor only over several short low phases, while the cell is sized
so close to its floor that 70% of the low width fails. No row holds this, and it stands
on the pending list as ``design:dffr_reset_recovery``.

Static current
--------------

``benches/studies/static_tt.sp`` and ``static_ss.sp`` take the cell and sg13g2_dfrbp_1
through every combination of D, CLK and RESET_B with each stored value, and average the
supply current over the last 10 ns of 200 ns. No state carries a conducting path. The
largest current is 8.4 nA at tt and 11.7 nA at ss, with CLK low and RESET_B high, and it
falls to about 1.1 nA and 2.4 nA when RESET_B cuts N4, so most of it is subthreshold
current through P5 and N4. With CLK high it is 0.4 to 1.8 nA at tt. The kit's cell
draws 0.37 to 0.80 nA at tt and 2.1 to 3.1 nA at ss, so in the CLK-low states the ratio
is 13 to 22 at tt and 3.8 to 5.3 at ss, above the 3 that the ``static_current_vs_kit``
row allows on the extracted cells. That row waits for ``benches/vs_kit.py``.

Not met, and what was tried
---------------------------

``c1_sizing`` asks the drawn C1 to lie within 20% of Eq. (1) with the 0.40 V target
swing at tt. That gives 3.9 fF, and with the floor at ss about 80 mV lower and VDD
120 mV lower, a C1 that small leaves the ss swing well under 0.40 V: Eq. (1) itself
predicts 0.34 V at ss with 3.9 fF and the measured CL, and the simulation sits about 10%
below Eq. (1). The rows cannot both hold unless the floor falls by more than 0.12 V from
tt to ss, and we kept ``master_swing`` at both corners. We tried C1 at 2 um by 1 um with
``benches/studies/sweep.py``: at ss and the 400 ps low width it swings 0.406 V and misses
11 of 21 settled cycles, so 4 um by 1 um is the smallest C1 in our trials that meets the
binding rows. For P5 the same sweep at ss and 400 ps stores every cycle at 2 um and
misses 11 of 21 at 1.5 um and at 1 um. With P5 at 2 um, though, a whole ``signoff run``
put the ``history`` row at 6.1% at tt, the settled clock-to-Q rising to 934 ps against
881 ps from DC, and the reset took up to 6 edges to let Q store D again. So P5 stays at
3 um, and sizes between 2 and 3 um were not tried.

The slow cold corner would need a lower threshold in the sense inputs or a floor far
below the 0.55 V that P5 reaches at -40 C, and we have not tried either.
