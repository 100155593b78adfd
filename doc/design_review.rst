Design review
=============

The first design review read the plan for faults in ordinary operation, at limits and
mode changes, and against the budgets. Each finding came with a failing case, the plan
was changed to remove it, and no limit was eased.

gd8_dffr_1 exists as a schematic, and ``benches/master.sp``, ``benches/hold.sp`` and
``benches/mismatch.sp`` hold it to the master rows. It has no layout yet, so every row
stands on the pending list for the layout even where the schematic meets it.
``doc/master.rst`` gives the design and every figure below, and the runs are ``signoff run
signoff/gd8.toml``, whose spec check runs the benches on the schematic, and the study
decks in ``benches/studies``.

Findings
--------

The plan is "gd8: an 8-track flip-flop library for IHP SG13G2", and the first review is
"Design review of the gd8 plan". Section names below are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The slave was a static NAND latch whose trip point lies deeper below VDD than the
       settled master swing ever reaches. After the first cycle the latch never sets, so Q
       stops following D.
     - high
     - The slave must set on the smallest settled swing with 0.10 V to spare. A ratioed
       latch with PMOS set devices gated by M_N and M, or a differential sense stage, is
       chosen by study (Flip-flop circuit, Slave).
     - ``slave_margin`` and ``capture`` in ``benches/master.sp``, met on the schematic.
       The slave is a clocked sense stage, and ``benches/studies/ratioed_*.sp`` shows why
       a ratioed latch was not taken. Pending for the layout as ``gd8:spec:slave_margin``
       and ``gd8:spec:capture``.
   * - R2
     - P5 leaves node C on a subthreshold tail well above VSS, so every evaluation after
       the first starts higher and the swing shrinks over many cycles, at the slow corner
       to nothing with the first sizing. Benches that watch only the first edges see none
       of this.
     - high
     - The master is sized for the settled state. The bench clocks until Vfloor moves by
       less than 1 mV per cycle and fails after 64 cycles. The pair, N3 and P5 are drawn
       longer for their lower threshold, and the slow cold corner is a stretch row
       (Headroom at 1.2 V).
     - ``master_swing`` and ``master_swing_margin`` in ``benches/master.sp``, met on the
       schematic after the settling that the bench requires, and the settling rule's
       tests in ``tests/test_benches.py``. ``master_swing_cold`` is missed, as the plan
       expects. Pending as ``gd8:spec:master_swing``, ``gd8:spec:master_swing_margin`` and
       ``release:spec:master_swing_cold``.
   * - R3
     - Clock-to-Q depends on how long CLK was low before the edge. signoff sees only edges
       from DC and an isolated pulse, so a Liberty taken in one state fails in the other.
     - high
     - We characterise with signoff's own history and bound the settled clock-to-Q to 5%
       of the Liberty value. Our bench holds the settled CLK low pulse width, and
       ``[models] differs`` is declared only if signoff's isolated pulse cannot exercise it
       (Views and characterisation).
     - ``history``, ``pulse_width_works`` and ``pulse_width_tight`` in
       ``benches/master.sp``, met on the schematic against a DC start and the stated CLK
       low width. The Liberty does not exist yet, so the rows stand for the layout as
       ``gd8:spec:history`` and the two pulse rows.
   * - R4
     - A CLK low min_pulse_width read off P5's recovery cannot fail 30% short of itself,
       because C hardly moves over that stretch.
     - high
     - The width comes from the same bisection and pass criterion as the other
       constraints, run in the settled state.
     - ``pulse_width_works`` and ``pulse_width_tight`` in ``benches/master.sp``, met on the
       schematic at a low width found by ``benches/studies/sweep.py`` in the settled
       state. Pending for the layout as ``gd8:spec:pulse_width_works`` and
       ``gd8:spec:pulse_width_tight``.
   * - R5
     - The characterisation budget was about ten times too small for five by five
       constraint tables with long bisections.
     - high
     - The budget is counted in runs. Each table runs in one ngspice process stepped with
       ``alter``, runs go in parallel with one thread each, and constraint tables are two
       by two with at most 7 bracketed steps. That is about 3,600 runs, or 25 minutes on
       2 cores (Views and characterisation).
     - The characteriser counts its runs per cell and corner, fails past the budget in
       ``src/gd8/characterize/budget.py`` on every CI run, and ``tests/test_characterize.py``
       holds a count one past a budget to a failure. ``.ci/run`` prints the characterise
       stage's time. It covers the row cells so far, and the flip-flops it will time stand
       on the pending list as ``release:cell`` rows (``doc/characterisation.rst``).
   * - R6
     - The C1 row asked for Eq. (1) at both corners, which the same devices cannot meet,
       and the threshold in the plan's table did not follow the plan's own definition.
     - medium
     - The C1 row holds at tt only, with the target swing, and C1 is measured by charge
       over its real excursion. The threshold is that of the NMOS driven by M and M_N at
       its drawn size, and the table is corrected (Headroom at 1.2 V).
     - ``c1_sizing`` and ``master_swing_margin`` in ``benches/master.sp``, with C1 by
       charge from a replica and Vtn from replicas that ``tests/test_benches.py`` holds to
       the drawn sizes. ``c1_sizing`` is missed on the schematic and stands as
       ``gd8:spec:c1_sizing/schematic``.
   * - R7
     - With RESET_B and CLK both low, the reset PMOS on C fought P5, and every flip-flop in
       reset drew a static current far above the kit's flip-flop in the same state.
     - medium
     - N4, an NMOS gated by RESET_B, sits in series under P5, so reset cuts P5 off instead
       of fighting it (Reset and set).
     - Reset now acts on the slave only and nothing pulls C up, so nothing fights P5 and
       N4 is not drawn (Master and slave of gd8_dffr_1, section Reset).
       ``benches/studies/static_*.sp`` finds no state above 2.3 times the kit's current.
       ``static_current_vs_kit`` in ``benches/vs_kit.py`` is not written yet and stands as
       ``gd8:spec:static_current_vs_kit``.
   * - R8
     - tapcell's ``-distance`` is half the tap pitch in inner rows, so a value of 36 put
       taps 72 um apart and broke LU.a and LU.b on the routed block.
     - medium
     - ``-distance 18``, and the block report measures the largest distance from any cell
       to a tap of each well (Routed block).
     - ``block/report.py`` measures 18.6 um on the routed block, and the planted fault
       ``tap_distance_36`` must make it miss. signoff cannot judge the row, so it stands
       as ``gd8:spec:block_taps`` with a ``tool:`` reason while ``make rows`` holds it
       (Pin access and the routed block).
   * - R9
     - The P5 and C1 needed for a settled swing at ss load CLK several times more than the
       kit's flip-flop and widen the NMOS row past the area of sg13g2_dfrbp_1. A clock
       energy that counts the supply alone hides this.
     - high
     - P5 and C1 are sized on the settled schematic before any layout, and the clock
       energy counts the charge into the CLK pin. The area row stays binding, and if it is
       missed, the slave or the sizing changes, never the limit.
     - P5 and C1 are sized on the settled schematic, and ``benches/studies/clock_*.sp``
       measures the CLK pin at about twice the kit's. ``dffr_area`` waits for the layout
       and ``clock_energy_vs_kit`` for ``benches/vs_kit.py``, pending as
       ``gd8:spec:dffr_area`` and ``release:spec:clock_energy_vs_kit``.

Second review
-------------

A second review raised three cases against the H-MDyCML master (Hybrid Dynamic CML with
Modified Current Source, section 3, Fig. 5). We ran each on the master stage alone, in
schematic, with the kit's models and the plan's second sizing. The decks are in
``benches/studies`` and run with ``benches/studies/run DECK``, one thread, in a folder
under ``/tmp/gd8-study``.

.. list-table:: Master stage in the studies
   :header-rows: 1
   :widths: 30 70

   * - part
     - as simulated
   * - N1, N2, N3
     - sg13_lv_nmos 1/0.3 um
   * - P5
     - sg13_lv_pmos 4/0.3 um
   * - N4
     - sg13_lv_nmos 1/0.3 um, gate RESET_B held high
   * - C1
     - sg13_lv_nmos 4 x 1 um, gate at VDD
   * - P1, P2 and P3, P4
     - 0.5/0.13 um and 0.3/0.13 um, since the plan does not size them yet
   * - M, M_N
     - 2 fF each
   * - CLK and data
     - ideal sources, 50 ps ramps, 1 ns low and high phases, D alternating
   * - series NMOS, for S2
     - 1/0.3 um, one between M and N1 with its gate on M_N, one between M_N and N2 with
       its gate on M
   * - clearing NMOS, for S3
     - 4/0.3 um from C to the drain of N4, gate CLK_N
   * - slave
     - not drawn, taken to trip when M or M_N falls by 0.45 V
   * - settled state
     - C at the rising edge moves by less than 1 mV per cycle

Every figure below comes from the deck named beside it. The settled edge is the 24th
after the long low phase in ``s2_disturb_tt.sp``, where C moved by less than 1 uV in the
last cycle, and the 7th in ``s3_floor_ss.sp``, the first whose C moved by less than 1 mV.
``s1_hold_tt.sp`` clocks the same stage the same way and tests its 24th edge.

.. list-table:: Plain stage with 0.3 um keepers, data held through the high phase
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - C at the edge
     - swing
     - M falls 0.45 V after
   * - ``s2_disturb_tt.sp``, tt, after 100 ns low
     - 264 mV
     - 760 mV
     - 105 ps
   * - ``s2_disturb_tt.sp``, tt, settled
     - 518 mV
     - 549 mV
     - 415 ps
   * - ``s3_floor_ss.sp``, ss, from DC
     - 172 mV
     - 737 mV
     - 145 ps
   * - ``s3_floor_ss.sp``, ss, settled
     - 482 mV
     - 407 mV
     - never

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 27 43 25

   * - id
     - failing case
     - run and figures
     - verdict
   * - S1
     - The Liberty setup and hold come from the strong first evaluation after DC. Once
       settled, C starts higher, the pair conducts less and D must be held longer, yet no
       row applies the Liberty constraints in that state.
     - ``s1_hold_tt.sp``, tt 1.2 V 25 C, bisection to 1 ps. With D held, M falls by
       0.45 V 102 ps after the edge from DC and 412 ps after a settled edge. For M to fall
       by 0.45 V while M_N does not, D must be held 144 ps from DC and 313 ps settled.
       ``s2_disturb_tt.sp``, tt. D falling 150 ps or 250 ps after a settled edge, which
       meets the hold found from DC, leaves M at 807 to 1063 mV at the end of the high
       phase, so the master has taken the new value.
     - **Built.** The capture copy of ``benches/master.sp`` runs the cell at the least low
       width and the least high width with D valid only from the stated setup time to the
       stated hold time, and counts every miss after the first cycle in
       ``capture_errors``. It counts none on the schematic. The stated times come from
       ``benches/studies/sweep.py`` until the characteriser bisects them, and the hold
       time that the settled cell needs, 200 ps at tt and 500 ps at ss, bears the case
       out.
   * - S2
     - When D falls while CLK is high, N2 joins M_N to C. The case expected charge sharing
       with C1 to pull M_N down by about 0.6 V, past the slave's trip, so that Q follows D.
     - ``s2_disturb_tt.sp``, tt, keepers 0.15 to 0.3 um wide. After 100 ns low, D falling
       at 150 ps drops M_N by 389 to 472 mV, and at 250 to 700 ps by 240 to 314 mV. C ends
       the high phase at 526 to 623 mV, but M_N does not follow it down, because P4 keeps
       supplying M_N. Settled, D falling at 400 ps drops M_N by 171 to 231 mV, and at
       700 ps by 71 to 87 mV. With the series NMOS the drop stays at or under 282 mV, but
       the settled swing falls to 313 to 324 mV and M no longer falls by 0.45 V once
       settled.
     - **Built.** ``benches/hold.sp`` moves D away from the stored value at the stated
       hold time, in the middle of the high phase and near its end, after a long low phase
       and on 32 cycles after it. The sense stage has decided by then, so Q stays within
       ``q_disturbance`` on the schematic. The series NMOS is not taken, since it breaks
       ``master_swing``.
   * - S3
     - At ss the first evaluation from DC swings far more than a settled one, so a slave
       PMOS driven by M sees a large overdrive on one edge and almost none on the other,
       and one Liberty delay cannot match both within 5%.
     - ``s3_floor_ss.sp``, ss 1.08 V 125 C. The swing is 737 mV on the first edge and
       407 mV settled, where the plan's probe table has 0.44 V. M falls by 0.45 V 145 ps
       after the first edge and never once settled. With a 4/0.3 um NMOS beside P5, gated
       by an ideal CLK_N, C starts at 0 to 1 mV, the swing is 998 to 1003 mV and M falls
       by 0.45 V 65 ps after every edge. The clock energy per cycle grows from 10.8 fJ to
       27.0 fJ, before the inverter that would make CLK_N is counted.
     - **Already handled.** ``history`` bounds the settled clock-to-Q to 5% of the Liberty
       value, and ``slave_margin`` asks the settled low level to clear the slave's trip by
       0.10 V. Both would fail with a slave that trips at a fixed drop of M. The sense
       stage of gd8_dffr_1 decides on CLK_D, a fixed delay after the edge, so its
       clock-to-Q hardly follows the swing, and it trips well inside the swing.
       Both rows are met on the schematic, and clearing C through a CLK_N device was not
       needed.

S1 and S2 are now held by benches, and their rows stand on ``signoff/pending`` only for
the layout of gd8_dffr_1.

Generator review
----------------

A third review read the plan's section "Generator capacity for flip-flops" against the
kit's rule values. The route selection and parallel builds answer G1 and G4 below, the
width bound and split columns answer G2 and G3, and ``doc/generator.rst`` describes them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Choosing among candidate routes drops pin access. In gd8_inv_1 the cheapest
       candidates that do not clash run Y straight up its contact column and move A's gate
       contact left, so that neither pin crosses a Metal2 track.
     - high
     - A plain Metal1 wire holds no Via1 with the kit's enclosures, so the grid has a Via1
       landing on every Metal2 track on tracks 2 to 6. Every candidate of a pin net carries
       spurs to landings, negotiation takes them with the route, and the selection and the
       windows both require two access points per pin, where an access point counts only
       with a Metal2 stripe clear of the other nets' picks. After routing, ``access.py``
       counts them again on the drawn shapes and fails the build under two.
     - ``tests/test_selection.py`` counts at least two access points on both pins of
       gd8_inv_1 from its LEF and GDS, and ``tests/test_access.py`` holds the definition
       at each rule. The ``pin_access`` row waits for the access bench and stands on
       ``signoff/pending`` as ``gd8:spec:pin_access``.
   * - G2
     - At the studies' sizing the NMOS row of gd8_dffr_1 alone needs 33 sites before any
       routing room, because C1 folds into six fingers, N1 to N3 into two each, and every
       junction on C or the tail needs contacts. Nothing said so before a routing had
       been tried for minutes.
     - high
     - ``place.width_bound`` gives a lower bound on the width from the folding and the
       placement's gap tables alone, without the solver, and the build prints it first
       and again beside the width reached. In gd8_dffr_1 the pair and N3 are drawn at
       0.5 um and C1 as one finger of 0.77 um at L = 2.5 um, so each takes one finger.
     - ``tests/test_bound.py`` computes the bound of ``tests/cases/dffr_shaped.spice``
       with the solver refused, and holds it at or under a placement of that case and
       under the proven placements of three smaller cases. The build of gd8_dffr_1 prints
       the bound and the placed width, and ``dffr_area`` stays on ``signoff/pending``.
   * - G3
     - A split column cannot hold two gate contacts at full finger widths. Only tracks 3
       and 4 keep Cnt.e from both bands, and two pads there are closer than Gat.b.
     - medium
     - Placement offers a split column only where ``place.split_pads`` finds a pair of
       tracks for the two contacts by Cnt.e, Gat.d and Gat.b, which is a PMOS finger of at
       most 0.77 um (pad on track 5) or an NMOS finger of at most 0.35 um (pad on track 2).
       A contact borrowed through poly from a neighbouring gate is not offered yet.
     - ``tests/test_split_column.py`` checks both limits in the model, draws a split
       column at 0.77 um and at 0.78 um with the contacts on tracks 5 and 3, and runs
       signoff's DRC on them. The first is clean, and the second fails Gat.d and Cnt.e at
       its PMOS contact.
   * - G4
     - The build stage cannot hold six flip-flops when a 13-device latch takes minutes to
       route and cells build one after another.
     - medium
     - Cells build in parallel, one process each, and each cell has a budget of 120 units
       of solver work. The build prints the summed work of all cells, and a cell past its
       budget fails by name.
     - ``tests/test_selection.py`` builds two cells in parallel and reads the summed work,
       and builds inv_2 past a small budget. The benchmark in ``doc/generator.rst`` gives
       each case's work and time, and ``.ci/run`` prints the build stage's time.

Review of the drawable flip-flop changes
----------------------------------------

A fourth review read the plan's new subsection "Drawable within the area row" and the
changes to "Reset and set". gd8_dffr_1 was redesigned on its schematic against it, and
``doc/master.rst`` gives the circuit and every figure named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - One-edge recovery fights the reset that keeps Q still. Holding C low in reset with
       CLK high opens a path from VDD through a reset PMOS on M, the pair and N3, leaving C
       alone lets it charge, and releasing with C low just after an edge lets the master
       decide at once, so that Q rises before the next edge.
     - high
     - The reset leaves C at or below its floor at the release, allows no static path
       through the pair with CLK high or low, and lets the slave make no decision after a
       release with CLK high until CLK has fallen (Reset and set). Our reset acts on the
       slave only. R_B is held low, and its precharge needs both RESET low and CLK low, so
       it stays low from a release to the next falling edge.
     - ``recovery`` in ``benches/hold.sp``, a row of the library's own, with one release
       exactly the recovery time before an edge, and ``q_disturbance`` with three releases
       while CLK is high. Both are met on the schematic at tt and ss.
       ``benches/studies/static_*.sp`` covers every reset state with CLK high and low. The
       release copies of ``benches/mismatch.sp`` hold it under mismatch.
   * - D2
     - The floor is lower at ss than at tt, and ss binds because VDD falls further. A C1
       matched to the tt swing leaves Eq. (1) nearly singular, so the 20% row turns on a
       few millivolts of floor.
     - high
     - C1 is sized by Eq. (1) at ss for 0.40 V, iterated with its own floor, and the tt
       target is the swing that C1 then gives. If ss misses its swing, the circuit changes.
     - ``benches/studies/eq1.py`` and its tests. The iteration converges in two rounds, and
       ``benches/master.sp`` states the 0.43 V that this C1 gives at tt as the tt target.
       With that C1 Q misses D at tt and the ss swing is under 0.40 V, so the drawn C1 is
       larger and ``c1_sizing`` stands on the pending list with the numbers.
   * - D3
     - A mismatch run at the bisected setup and hold fails, because bisection leaves the
       nominal cell at the edge where a sample's offset decides.
     - high
     - The mismatch bench captures with D at the stated setup and hold plus a guard that
       it states, and the Liberty keeps the nominal values.
     - ``benches/mismatch.sp`` with a guard of 150 ps passes 30 samples at tt, but the
       schematic misses D under mismatch at tt and ss, even with D held stable (Master and
       slave of gd8_dffr_1, section Where the schematic misses D).
   * - D4
     - Thirty samples of the master and hold decks would cost more than the whole signoff
       stage.
     - medium
     - The samples run a deck of their own with only the capture-window and release
       copies, and their runs count in the signoff stage's budget.
     - ``benches/mismatch.sp``. The 30 samples took about 8 CPU-minutes in a
       ``signoff sim signoff/gd8.toml mismatch --schematic`` run, and ``.ci/run`` prints the
       time of the tests stage that runs them.
   * - D5
     - Fresh random gates at each review would replace those that found no layout.
     - medium
     - Every random gate that finds no layout stays as a listed miss beside the fresh ones.
     - The generator cases and the benchmark's listed misses, in the generator issues.
   * - D6
     - The pre-routing bound resized a schematic only past 32 sites, so one at 30 could never
       meet the 28-site placement.
     - low
     - The bound or placement is held to 28 sites.
     - The placement of gd8_dffr_1 is 37 sites with split columns, over a width bound of 27
       sites that the build prints first, reported in ``doc/master.rst`` and standing as
       ``gd8:spec:dffr_area``. No build is stopped at the bound yet, since the flip-flop's
       schematic is the one to change.


Review of the flip-flop's placement facts
-----------------------------------------

A fifth review read the plan's paragraphs on split columns, single-finger columns,
long-gate split columns and a gate-C column for C1 (Generator capacity for flip-flops)
against the schematic and the kit's rule values, and ran the project's placer on them.
The generator now offers split columns of short fingers, so E1 and E2 are covered by its
placements. E4 needs a split column on a long gate with its two pads side by side, which
the generator does not offer, so E4 is not covered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Five split pairs were taken to give about 32 sites. The placer already nests a
       single-finger column against its neighbours, so the five pairs placed as ordinary
       columns at the longer of their lengths give 38 sites, and the placement stays about
       ten sites over the 28 that the area row leaves for placement.
     - high
     - The width claims are the placer's own runs. The rest of the width must come from
       the circuit, and ``dffr_area`` stays pending with its placed width until then.
     - The "place:" line of ``python -m gd8.build gd8_dffr_1`` at 522b550, 24 columns at
       19.68 um (41 sites), and ``gd8:spec:dffr_area`` on ``signoff/pending``. With split
       columns on offer the placer at 257974f puts the cell at 37 sites (20 columns, 4 of
       them split), and the width bound printed before it is 27 sites.
   * - E2
     - Pairing XD2P with C1 needs C1 as an NMOS-only column, while the gate-C column fills
       both rows, so the two proposals exclude each other.
     - low
     - They are stated as alternatives, each with its placed width.
     - ``tests/cases/dffr_gate_c.spice`` is gd8_dffr_1 with the gate-C column in place of
       C1. The "place:" line of ``python -m gd8.build --cells-dir tests/cases dffr_gate_c``
       at 522b550 gives 24 columns at 18.24 um (38 sites) against 41 for today's C1. The
       split-pair alternative is the placer's own choice at 257974f, 37 sites for
       gd8_dffr_1 with four split columns. With both, dffr_gate_c places at 38 sites with
       three split columns in the benchmark run at 257974f.
   * - E3
     - The gate-C column is not in inversion over the whole range of C. Its NMOS half
       depletes below about 0.35 V, and at -40 C its PMOS half falls to 11 fF at 0.60 V.
     - low
     - The claim is limited to the settled excursion of C, and the C1 replica measures the
       column by charge at ss as well as tt.
     - The C1 replica in ``benches/master.sp`` measures the drawn C1 by charge between the
       settled floor and top of C in every run of the bench, at tt and at ss, and the
       ``c1_sizing`` row judges it at tt. The drawn C1 is still the NMOS with its gate on
       VDD, so the replica follows the gate-C column only when the schematic takes it.
   * - E4
     - Two gate pads side by side on one track of a long split gate short the two gates,
       because each gate's end cap runs across the band at full finger widths.
     - low
     - The PMOS pad sits on track 4 and the NMOS pad on track 3, each Cnt.e clear of its
       own band, and the rule that offers the pairing says so.
     - Not covered. The generator offers split columns only where ``place.split_pads``
       finds two centred pads on different tracks, so it never puts two pads side by side
       on one long gate, and no long-gate split column has been drawn for the kit's DRC
       to judge.
