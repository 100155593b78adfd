Master and slave of gd8_dffr_1
==============================

gd8_dffr_1 is a rising-edge D flip-flop with an asynchronous active-low reset. Its master
is the H-MDyCML stage of the reference paper (Hybrid Dynamic CML with Modified Current
Source, section 3, Fig. 5), sized for sg13_lv devices at 1.2 V. Its slave is a sense stage
that fires on a delayed copy of CLK, followed by a NAND latch that drives Q and Q_N. This
note explains the circuit, gives its placement, and gives every figure of the master rows
on the schematic, ``cells/gd8_dffr_1.spice``. The cell has no layout yet.

This schematic replaces a first one with 48 devices, two of them narrower than the
generator can draw. Every device is now at least the contacted minimum width, the
placement is 41 sites in ordinary columns and 37 with split columns, and reset recovers in
one edge. It still places well above the 28 sites that the area row needs, and C1 is far
from Eq. (1). Worse, Q misses D under mismatch, with heavier loads on Q and Q_N, with
slower CLK edges and on the first edge after CLK has been held high, at tt and at ss. The
section Where the schematic misses D gives these cases, and the rest is explained below.

Operation
---------

D drives N1 directly, and one inverter gives X_N for N2. While CLK is low, P1 and P2 hold
M and M_N at VDD and P5 pulls node C down towards VSS. P5 is a PMOS, so it gets C only to
about its own threshold, raised by the body effect, and it gets there along a subthreshold
tail. When CLK rises, N3 joins the tail of the pair to C, and the side whose gate is high
shares its charge with C1. That side falls, and the keeper P3 or P4 holds the other side
up. No device on C or in the pair is gated by an inverted clock.

The slave waits for the master. CLK_B is CLK through a plain inverter, and CLK_D is CLK_B
through a second inverter whose PMOS is 2 um long. CLK_D therefore rises 530 ps after CLK
at tt and falls 144 ps after CLK falls, and 854 and 223 ps at ss, in
``benches/studies/timing_*.sp``. CLK_D switches the
tail XS9 of a sense stage whose inputs XS7 and XS8 are gated by M and M_N. The stage pulls
S_B low when M is the lower side and R_B low when M_N is, and the latch turns that into Q
and Q_N. While CLK is low, XS5 and XS6 precharge S_B and R_B and the latch holds.

The sense stage fires late on purpose. In the settled state the master develops its
swing slowly, because C sits at about 0.57 V at tt and leaves the pair little overdrive,
and a stage that fired on CLK itself decided on the mismatch between its own devices. At
CLK_D it can still do so (section Where the schematic misses D). Its
outputs are released when CLK rises and float until CLK_D rises. We first held them until
CLK_D instead, but then a release of RESET_B in that window would let the stage decide
(see Reset below).

.. list-table:: Devices, sg13_lv only
   :header-rows: 1
   :widths: 18 24 58

   * - device
     - W / L, um
     - role
   * - XI1
     - 0.3 and 0.42 / 0.13
     - X_N = !D
   * - XP1, XP2
     - 0.3 / 0.13
     - P1 and P2, precharge of M and M_N, gate CLK
   * - XP3, XP4
     - 0.3 / 0.3
     - P3 and P4, cross-coupled keepers
   * - XN1, XN2
     - 0.5 / 0.3
     - N1 and N2, the pair, gates D and X_N
   * - XN3
     - 0.5 / 0.3
     - N3, evaluation switch, gate CLK
   * - XP5
     - 2.38 / 0.3, two fingers
     - P5, PMOS-clocked source on C
   * - XC1
     - 0.77 / 2.5, one finger
     - C1, NMOS capacitor on C, gate at VDD
   * - XD1, XD2
     - 0.3 / 0.13; XD2N 0.77 / 0.13, XD2P 0.3 / 2
     - CLK_B and CLK_D, slow to rise through the long XD2P
   * - XS1 to XS4
     - 0.5 / 0.13
     - cross-coupled sense pair
   * - XS5, XS6
     - 0.5 / 0.13
     - precharge of R_B and S_B, gate CLK
   * - XS7, XS8
     - 0.5 / 0.3
     - sense inputs, gates M and M_N
   * - XS9
     - 0.77 / 0.13
     - sense tail, gate CLK_D
   * - XR1, XR2, XS5R
     - 0.3 / 0.13; XS5R 0.77 / 0.13
     - RESET = !RESET_B, R_B held low, R_B precharge cut in reset
   * - XL1 to XL4
     - 0.6 and 0.5 / 0.13
     - latch, Q = !(S_B & Q_N) and Q_N = !(R_B & Q)

The cell has 36 devices, with 9.8 um of NMOS and 10.1 um of PMOS width, against 34
devices, 9.4 um and 11.8 um in sg13g2_dfrbp_1.

Reset
-----

Reset acts on the slave only. RESET_B low drives RESET high through XR1. XR2 then pulls R_B
low, and XS5R, in series with R_B's precharge device, keeps R_B from being precharged
again. The latch sees R_B low, so Q_N rises and Q falls, and with R_B low the
cross-coupled XS4 holds S_B high. The master goes on running as in normal operation.

The plan gives reset three duties, and this arrangement meets them as follows.

- C is at or below its settled floor at the release. Reset never touches C, so C follows
  the same cycle as when the cell runs, and it sinks further below the floor when CLK stays
  low.
- No static path from VDD runs through the pair in any reset state. Reset adds nothing to
  the master, and in the sense stage it pulls R_B low while R_B's only pull-up is cut.
  ``benches/studies/static_*.sp`` finds no state that draws more than 2.3 times
  sg13g2_dfrbp_1 (section Against the kit).
- After a release with CLK high, the slave makes no decision until CLK has fallen. R_B
  can only be precharged through XS5, which conducts while CLK is low, so it stays low from
  the release to the falling edge. With R_B low, S_B is held high and the stage cannot set.
  This holds for a release at any point of the high phase, before or after CLK_D rises.

The first rising edge at least the recovery time after a release stores D. The recovery
time is what R_B needs to precharge before the edge, and we state 350 ps at tt and 500 ps
at ss. The hold bench releases one copy exactly that long before an edge.

There is no N4 under P5. The plan's N4 cuts P5 so that a reset pulling C up would not
fight it. Here nothing pulls C up, and cutting P5 during a reset with CLK running would
leave C high at the release, which the first duty forbids.

Placement
---------

The placement that ``place.py`` finds for the schematic is 20 columns and 17.76 um, 37
sites, with four split columns, each a PMOS and an NMOS finger on different gates. Without
split columns it is 24 columns and 19.68 um, 41 sites. The width bound that the build
prints before placing is 27 sites. These are the "place:" lines of ``python -m gd8.build
gd8_dffr_1`` at 257974f. Its routing leaves 46 clashes after negotiation at 37 sites and 52
at 41 sites, no window around them finds a routing, and the build stops with "work 120.21
is past the budget of 120 units before routing" after 960 s on one core. The area row
allows 32 sites, the width of sg13g2_dfrbp_1's own layout, and the plan holds the
placement to 28 so that routing may open four Metal2 pitches.

An ordinary column holds one PMOS and one NMOS finger that share a gate net and a length. Eleven of
the 24 ordinary columns hold only one finger, because its gate net has no partner of the other
kind at that length. They are four of P1, P2, XD1P, XS5 and XS6 on CLK, the second finger
of P5, N1, N2, C1, XD2P, XD2N and XS9. Long gates widen their columns, and C1 alone takes
about 2.9 um.

.. list-table:: Other sizings of the schematic
   :header-rows: 1
   :widths: 40 15 45

   * - change from the schematic above
     - sites
     - result
   * - C1 as two fingers of 0.77 / 1.5 um
     - 43
     - passes the master, hold and mismatch benches, two sites wider
   * - C1 as one finger of 0.77 / 1.5 um and P5 as one finger of 1.19 um
     - 38
     - captures at tt and ss, but misses in 18 of the 30 mismatch samples
   * - P5 as one finger of 1.19 um
     - 41
     - no smaller, and the floor rises by 40 mV at tt
   * - sense stage on CLK itself, without XD1 and XD2, tail 0.3 / 1 um
     - 35
     - misses 10 of 21 cycles at tt and at ss

Each variant is a copy of the schematic with the one change. The capture figures come from
``benches/studies/sweep.py widths`` with ``CELL`` naming the copy, at the stated widths
below, and the mismatch figures from ``signoff sim signoff/gd8.toml mismatch --schematic``
on a copy of the project holding that schematic. The two-finger C1 went through
``signoff sim signoff/gd8.toml master hold mismatch --schematic`` in the same way. The
placements are the "place:" step of the build. We keep the one-finger C1 of 2.5 um, which
saves two sites and passes the same benches.

Two things keep the cell above 28 sites. The master needs a C1 of 22 to 24 fF and a wide
P5 to develop its swing in the settled state at these low widths (section Headroom), and
the slave needs a delayed clock and a latch, where a static flip-flop shares its clock
inverters between its two latches. Split columns let four pairs of the single fingers
share columns, which saves four sites.

Headroom and Eq. (1)
--------------------

Node C starts each evaluation at its floor and must stay below VDD less the threshold of
the pair, raised by the body effect since the pair's source sits at C. The pair's gate
drive at the end of an evaluation is the swing itself, VDD less C, so a swing of 0.40 V
leaves the pair about 0.05 V above its threshold at ss and the evaluation slows down long
before the charge is shared.

.. list-table:: Vtn of the sense inputs at their drawn W and L (100 nA x W/L, 50 mV drain bias, source and bulk at VSS); ``benches/studies/threshold_*.sp``
   :header-rows: 1
   :widths: 40 20 20 20

   * - device
     - tt, 25 C
     - ss, 125 C
     - ss, -40 C
   * - XS7 and XS8, 0.5 / 0.3 um
     - 0.308 V
     - 0.291 V
     - 0.421 V

.. list-table:: Floor of C at the clock edge against the CLK low phase, settled; ``benches/studies/floor_tt.sp`` and ``floor_ss.sp``
   :header-rows: 1
   :widths: 40 30 30

   * - low phase
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
   * - least legal, 350 ps at tt and 520 ps at ss
     - 0.570 V
     - 0.513 V
   * - 2 ns
     - 0.479 V
     - 0.440 V
   * - 10 ns
     - 0.424 V
     - 0.375 V
   * - 1 us
     - 0.298 V
     - 0.216 V

C1 was sized by Eq. (1) at ss as the plan asks, with ``benches/studies/eq1.py``. At ss,
with the 0.40 V target, it measures CL by charge and the settled floor with the C1 drawn,
computes C1, redraws it by changing L on its one finger of 0.77 um, and measures the floor
again, until drawn and computed C1 agree within 20%.

C1 is measured by charge over the real excursion of C, because Eq. (1) is a charge
balance, and CL by charge on M in a copy whose CLK rises once, as in the master bench.
Both use the master bench's own routines. The table comes from ``python3
benches/studies/eq1.py``.

.. list-table:: Eq. (1) at ss, C1 redrawn by its length
   :header-rows: 1
   :widths: 12 28 15 15 15 15

   * - round
     - C1 drawn
     - drawn
     - CL
     - floor
     - Eq. (1)
   * - 1
     - 0.77 / 2.5 um
     - 22.0 fF
     - 3.31 fF
     - 0.511 V
     - 7.85 fF
   * - 2
     - 0.77 / 0.89 um
     - 7.98 fF
     - 3.32 fF
     - 0.481 V
     - 6.68 fF

The iteration converges on one finger of 0.77 / 0.89 um, drawn and computed within 20%.
With that C1 the ss swing is 0.357 V, under the 0.40 V target, and at tt Q misses D on 39
of 80 cycles. Two effects that Eq. (1) leaves out make the difference. At the rising edge
C jumps by clock feedthrough through P5 and N3 and by the charge left on the pair's tail,
which costs the pair most of its headroom when C1 is small. And the sense stage, once it
fires, pulls both M and M_N down, so that the high side falls too and the difference that
the stage resolves shrinks. The drawn C1 stays at 0.77 / 2.5 um, and
``c1_sizing`` stands on the pending list.

``benches/master.sp`` states the tt target as 0.43 V, the swing that the converged C1
gives at tt in the table below, and 0.40 V at ss. Even the converged C1 would miss
``c1_sizing`` at tt. With its own tt figures, a floor of 0.540 V and CL of 3.51 fF,
Eq. (1) asks 6.56 fF for 0.43 V where that C1 measures 8.78 fF, 34% apart, because Eq. (1)
predicts 40 mV more swing than the simulation gives.

Eq. (1) is also the second calculation of the swing, Vswing = C1 (VDD - Vfloor) /
(C1 + CL) with the measured C1, CL and floor, from the same run.

.. list-table:: Swing from Eq. (1) against the simulated swing
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - C1
     - corner
     - simulated
     - Eq. (1)
     - misses in 80 cycles
   * - 0.77 / 2.5 um, drawn
     - tt
     - 0.536 V
     - 0.552 V
     - 0
   * - 0.77 / 2.5 um, drawn
     - ss
     - 0.468 V
     - 0.494 V
     - 0
   * - 0.77 / 0.89 um, Eq. (1)
     - tt
     - 0.432 V
     - 0.472 V
     - 39
   * - 0.77 / 0.89 um, Eq. (1)
     - ss
     - 0.357 V
     - 0.423 V
     - 0

Eq. (1) predicts 16 to 26 mV more than we simulate with the drawn C1 and 40 to 66 mV
more with the small one, which agrees with the feedthrough growing as C1 shrinks. We
checked the drawn C1 by charge, 24.1 fF at tt, against the oxide. A gate of 0.77 by
2.5 um with the model card's 2.24 nm oxide makes 29.7 fF, and the charge figure is 19%
lower, about what the inversion layer and the gate depletion add to the oxide thickness.

Benches
-------

``benches/master.sp``, ``benches/hold.sp`` and ``benches/mismatch.sp`` are signoff bench
decks, run on every flip-flop of the library. Each writes its waveforms to tables, and
``benches/master.py``, ``benches/hold.py`` and ``benches/mismatch.py`` turn them into the
figures that the rows name. Until the Liberty exists, the decks state the timing that it
will later give.

.. list-table:: Stated timing and the conditions it holds at
   :header-rows: 1
   :widths: 40 30 30

   * - value
     - tt
     - ss
   * - CLK low, min_pulse_width
     - 350 ps
     - 520 ps
   * - CLK high
     - 1.0 ns
     - 1.8 ns
   * - setup
     - 100 ps
     - 150 ps
   * - hold
     - 350 ps
     - 550 ps
   * - recovery
     - 350 ps
     - 500 ps
   * - load
     - 5 fF on Q, none on Q_N
     - 5 fF on Q, none on Q_N
   * - CLK edge
     - straight ramp, 50 ps from rail to rail, 30 ps from 20% to 80%
     - as at tt
   * - D and RESET_B edges
     - straight ramps, 50 ps from rail to rail
     - as at tt

The load and edges are those of the three decks, and the stated timing holds only at
them. A heavier load on Q and Q_N, or a slower CLK edge, makes Q miss D at tt and at ss.

The low widths work in a running clock, and 70% of each fails. The first low phase after
CLK has been held high misses D at the stated low width. The high widths let Q settle
before CLK falls and the sense stage precharges, since the settled clock-to-Q is 1.48 ns
at ss (Results on the schematic). Setup and hold pass on nominal devices, but under
mismatch Q misses D at the stated window and even with D held stable around every edge.
The widths and the window come from ``benches/studies/sweep.py`` on this schematic, and
the recovery time from the hold bench.

.. list-table:: Trials of ``sweep.py``; misses from the 20th cycle on for the widths, and after the first cycle of 40 for the window
   :header-rows: 1
   :widths: 20 50 30

   * - corner
     - trial
     - result
   * - tt
     - low 245 and 350 ps, high 1.0 ns
     - 12 missed, none
   * - ss
     - low 364 and 520 ps, high 1.8 ns
     - 12 missed, none
   * - tt
     - setup and hold 50 and 250 ps, 50 and 300 ps, 100 and 350 ps
     - 20 missed, none, none
   * - ss
     - setup and hold 75 and 400 ps, 75 and 500 ps, 150 and 550 ps
     - 20 missed, none, none

The hold times are long against the kit's, because D must stay until the sense stage has
fired. The characteriser will bisect all of these properly.

``master.sp`` starts every copy from DC with RESET_B high and runs 80 cycles:

- a train at the least low width with D alternating, for the floor, the swing, the
  pulse errors and the settled clock-to-Q;
- the same train 30% short of it, for the short-pulse errors;
- a train whose D is valid only from the setup time to the hold time and inverted
  outside that window, for the capture errors;
- one edge from DC with Q rising and one with Q falling, the outputs held in their
  starting state by ``.ic`` during the operating point;
- two copies whose M or M_N is forced one 10 mV step lower every cycle, for the slave's
  trip level;
- a copy whose M is forced down by the target swing while N1 is off, for CL by charge.
  Its CLK rises once and stays high, so that the sense stage has long settled when M
  moves;
- replicas of the sense inputs and of C1, for Vtn and for C1 by charge over its real
  excursion.

The settled cycle is the first whose floor moved by less than 1 mV, and the bench fails
if that takes more than 64 cycles. The swing, the pulse errors and the clock-to-Q are
taken over the 16 cycles from there.

``hold.sp`` stores a value on a first edge, waits 20 ns with CLK low and then clocks 32
cycles at the least widths. In six copies D leaves the stored value at the hold time, in
the middle of the high phase or 150 ps before its end, and comes back before the next
setup time. Q must not move at all. In five more D is high and RESET_B is asserted for
one and a half periods every eighth cycle. Four start at 15%, 40%, 65% and 90% of the
cycle, and so release at 65%, 90%, 15% and 40% of it, three of them while CLK is high. The
fifth releases exactly the recovery time before an edge. Q must be low at each release
and stay low until the next rising edge, and the first edge at least the recovery time
after the release must store D.

``mismatch.sp`` holds only a capture copy and two release copies, so that each of the 30
samples that the ``mismatch`` row asks for at tt is short. The capture copy widens the
stated setup and hold by a guard of 150 ps, and the release copies hold RESET_B low across
an edge and release it at 15% and at 50% of the cycle, with CLK high. A sample's figure
counts capture misses, releases after which Q left its low level by more than a tenth of
VDD, and releases whose first edge past the recovery time missed D. Its post also prints
the largest clock-to-Q, so that signoff sees the samples differ. At the bare setup and
hold, 4 of the 30 samples miss, with up to 8 errors each, in a run of the same row with
the guard set to zero. The row passes with the guard although the schematic misses D
under mismatch, because the capture copy moves D on every cycle and never repeats a bit
more than twice, and because the row runs at tt alone.

Results on the schematic
------------------------

.. list-table:: Rows on the schematic; ``signoff sim signoff/gd8.toml master hold mismatch --schematic``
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
     - 0.536 V
     - 0.468 V
     - 0.237 V
     - met, cold missed
   * - ``master_swing_margin``, swing_margin_V
     - at least 0.03 V
     - 0.227 V
     - 0.177 V
     - -0.185 V
     - met
   * - ``slave_margin``, trip_margin_V, read as CLK falls
     - at least 0.10 V
     - 0.476 V
     - 0.418 V
     - 0.197 V
     - missed at the decision
   * - ``capture``, capture_errors
     - at most 0
     - 0
     - 0
     - 39
     - met at the benches' load and edges
   * - ``pulse_width_works``, pulse_errors
     - at most 0
     - 0
     - 0
     - 8
     - met in a running clock, missed after CLK is held high
   * - ``pulse_width_tight``, short_pulse_errors
     - at least 1
     - 8
     - 8
     - 8
     - met
   * - ``history``, clk_to_q_spread_pct
     - at most 5%
     - 1.6%
     - 1.1%
     - not measured
     - met with D alternating, missed at ss with random data
   * - ``c1_sizing``, c1_eq1_error_pct
     - at most 20%, tt only
     - 221%
     - 183%
     - 121%
     - missed
   * - ``q_disturbance``, q_disturb_pct
     - under 10% of VDD
     - 1.40%
     - 1.40%
     -
     - met
   * - ``recovery``, recovery_errors
     - at most 0
     - 0
     - 0
     -
     - met
   * - ``mismatch``, errors, 30 samples of the guarded capture copy
     - at most 0 in every sample
     - 0
     -
     -
     - missed, though the guarded copy passes at tt

.. list-table:: Context from the same runs
   :header-rows: 1
   :widths: 40 20 20

   * - quantity
     - tt
     - ss
   * - settled on cycle
     - 8
     - 8
   * - floor of C, settled
     - 0.568 V
     - 0.511 V
   * - droop of the high side at the end of the high phase
     - 0.264 V
     - 0.203 V
   * - slave trip level, M with M_N at VDD
     - 1.14 V
     - 1.03 V
   * - CL by charge
     - 3.53 fF
     - 3.27 fF
   * - C1 by charge over its excursion
     - 24.1 fF
     - 21.9 fF
   * - C1 from Eq. (1) at the target swing, 0.43 V at tt and 0.40 V at ss
     - 7.5 fF
     - 7.7 fF
   * - clock-to-Q settled, rise and fall
     - 813 and 878 ps
     - 1379 and 1481 ps
   * - clock-to-Q from DC, rise and fall
     - 822 and 892 ps
     - 1364 and 1482 ps
   * - clock-to-Q over the 30 mismatch samples
     - 844 to 915 ps
     -

.. list-table:: Floor and swing against cycle count at the least low width, from a DC start; post logs of the same run
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - cycle
     - floor, tt
     - swing, tt
     - floor, ss
     - swing, ss
   * - 0
     - 0.263 V
     - 0.776 V
     - 0.172 V
     - 0.743 V
   * - 1
     - 0.379 V
     - 0.687 V
     - 0.293 V
     - 0.650 V
   * - 2
     - 0.467 V
     - 0.614 V
     - 0.384 V
     - 0.571 V
   * - 4
     - 0.550 V
     - 0.551 V
     - 0.486 V
     - 0.492 V
   * - 8
     - 0.567 V
     - 0.536 V
     - 0.510 V
     - 0.468 V
   * - 64
     - 0.567 V
     - 0.536 V
     - 0.511 V
     - 0.468 V

On the schematic ``c1_sizing``, ``slave_margin`` and ``mismatch`` are missed.
``history`` misses at ss with random data, and ``pulse_width_works`` on the first low phase
after CLK has been held high. The other binding rows are met at tt and ss at the benches'
load and edges, and the stretch corner is missed, as the plan expects of the slow cold
corner.

The swing row reads VDD less the low side of M or M_N as CLK falls. That includes the
pull of the sense stage, which lowers both sides by about a quarter of a volt when it fires
and leaves the keeper to restore the high side. The difference between M and M_N at that
moment is 0.27 V at tt and ss. The slave's trip level is where it still stores a one with
M forced below M_N, 60 mV below VDD at tt and 50 mV at ss. ``slave_margin`` reads the
master's low level against it as CLK falls, long after the sense stage decided as CLK_D
rose, so its figure is no margin of the decision. At the decision the margin is under the
row's limit at tt and at ss (section Where the schematic misses D).

With D alternating, the history row holds because the sense stage fires a fixed delay
after CLK, set by XD2P. A first version of the delay used a 2 um PMOS with its gate on VSS
as a resistor in series with a short XD2P. The node between them kept a history of its
own, charged in the settled state and nearly empty from DC, and in the master bench the
DC-start clock-to-Q came out 13% longer than the settled one.

Where the schematic misses D
----------------------------

The benches drive D, CLK and RESET_B with the ideal ramps of the stated timing table and
load Q alone. Driven and loaded as in a block, each input through a gd8_inv_1 and each
output into a gd8_inv_1 input, the schematic misses D in the cases below. Each case is
seen at tt and at ss unless it names one corner, and the stated setup, hold and widths
apply unless it says otherwise.

.. list-table:: Cases in which Q misses D on the schematic
   :header-rows: 1
   :widths: 20 60 20

   * - case
     - what happens
     - rows
   * - mismatch
     - With the kit's mismatch, Q misses D in some samples at the stated setup and hold.
       It also misses in some samples whose D changes only in the middle of the CLK low
       phase, well clear of every edge. From some cycle on, such a sample misses every one,
       or every zero, to the end of the run. A sharp CLK ramp in place of the inverter does
       not cure the samples tried.
     - ``mismatch``, ``slave_margin``
   * - load on Q and Q_N
     - A few fanouts and some wire on each of Q and Q_N make Q miss D on many cycles. A
       much longer CLK high phase misses as often, so the latch keeps the old value rather
       than switching late. A larger load on Q alone does the same.
     - ``capture``
   * - slower CLK edge
     - A CLK edge somewhat slower than the benches' ramp makes Q miss D, and so does a
       gd8_inv_1 that drives CLK through a short clock wire.
     - ``capture``
   * - CLK held high
     - After CLK has been held high for a long time, with D toggling and Q correct, the
       first rising edge after a low phase of the stated width misses D, and a longer low
       phase stores it. Node C keeps rising while CLK is high, so after a long high phase
       P5 starts the low phase from a higher level than in a running clock.
     - ``pulse_width_works``
   * - random data
     - With random data at ss, the settled clock-to-Q of a one depends on the two bits
       before it, and against the first edge after a release of reset the settled
       clock-to-Q spreads past the row's limit. With D alternating, as in the master
       bench, the row holds.
     - ``history``

The mismatch and load cases come from the slave's decision. The sense stage decides as
CLK_D rises, when the master's low side has fallen only a little below VDD and its two
sides are closer than they are as CLK falls. On nominal devices a DC offset in
series with one sense input, smaller than the ``slave_margin`` limit, already makes Q miss
D, and the mismatch samples show that the stage's own offset is often larger. S_B and R_B
drive the NAND latch that is also the output, so a load on Q and Q_N weighs on the same
small decision.

Against the previous schematic and the kit
------------------------------------------

The figures below are on the schematics, each from the deck named beside it in
``benches/studies``, run with ``benches/studies/run DECK``. The previous schematic is
``cells/gd8_dffr_1.spice`` at commit 7da4066, run through copies of the same decks, and
its clock-to-Q is taken at its own stated timing, 210 ps low and 0.8 ns high at tt and
400 ps and 1.2 ns at ss. The charge and energy of all three are taken at this schematic's timing.

.. list-table:: gd8_dffr_1 against its previous schematic and sg13g2_dfrbp_1
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure, tt and ss
     - gd8_dffr_1
     - previous schematic
     - sg13g2_dfrbp_1
   * - settled clock-to-Q, Q rising and falling, 5 fF; ``timing_*.sp``
     - 814 and 877 ps; 1380 and 1480 ps
     - 894 and 773 ps; 1519 and 1324 ps
     - 200 and 178 ps; 308 and 278 ps
   * - CLK pin capacitance; ``clock_*.sp``
     - 7.35 fF; 7.06 fF
     - 7.39 fF; 7.14 fF
     - 3.75 fF; 3.56 fF
   * - supply charge per cycle, D low and high; ``timing_*.sp``
     - 29.3 and 31.4 fC; 26.0 and 27.8 fC
     - 19.7 and 19.9 fC; 17.2 and 17.4 fC
     - 16.3 and 16.4 fC; 14.4 and 14.5 fC
   * - energy per cycle, D low and high, supply and CLK pin; ``timing_*.sp``
     - 46.3 and 48.8 fJ; 36.7 and 38.6 fJ
     - 34.4 and 34.8 fJ; 27.0 and 27.3 fJ
     - 24.9 and 25.1 fJ; 19.7 and 19.9 fJ
   * - worst static current against the kit in the same state, CLK low and high; ``static_*.sp``
     - 2.28 and 1.14; 1.05 and 0.85
     - 3.37 and 1.25; 1.35 and 1.04
     - 1

The static current now stays within 3 times the kit's in every input and reset state at
both corners, which the ``static_current_vs_kit`` row will ask of the extracted cells. The
deck waits 2 us before it averages, because C goes on discharging through P5 for about a
microsecond after CLK falls. An earlier version of the deck averaged at 200 ns and read
that discharge as static current.

Three of our targets for the schematic are missed. The settled clock-to-Q at tt is
0.88 ns against 0.60 ns, since the sense stage waits half a nanosecond for the master. The
CLK pin is twice the kit's, and P5 takes the largest share of its charge. And the energy
per cycle is about 1.9 times the kit's, and 35% above the previous schematic's, because
CLK_B switches the 0.6 um2 gate of XD2P every cycle. The resistor delay described under
Results, whose gate does not switch, drew about 12 fJ less in the same deck but failed the
history row.

Not met, and what was tried
---------------------------

``dffr_area`` needs the placement at 28 sites, and it is 37. The section Placement lists
the smaller variants and why they failed. We see no way to 28 sites with this master at
the stated widths and the current placer.

``c1_sizing`` asks the drawn C1 to lie within 20% of Eq. (1). C1 sized by Eq. (1) at ss,
iterated with its own floor, leaves the cell missing D at both corners (section Headroom).
The plan says the circuit changes in that case, never the target. We tried narrower N3 and
pair devices to cut the feedthrough, P5 in one finger, and longer pair devices for a lower
threshold, and none of them let a C1 near Eq. (1) capture at ss.

The slow cold corner misses by 0.16 V, and Q misses D on half of the cycles there. It
would need a lower threshold in the pair or a floor well below the 0.54 V that P5 reaches
at -40 C.

The cases of the section Where the schematic misses D are missed as well, and no change
to the circuit has been tried for them yet.
