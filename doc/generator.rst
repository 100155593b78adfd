Layout generator
================

A cell starts as a hand-written schematic in ``cells/``. The generator folds wide
devices into fingers, pairs P and N fingers that share a gate into columns, places the
columns with CP-SAT, draws the diffusion, gates and contact strips, routes Metal1 and
Metal2 with CP-SAT, and writes the GDS with klayout.db and the LEF from that GDS. It
never reads a layout to write a schematic. ``python -m gd8.build --out build CELL``
builds one cell, and ``make`` builds the library.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - module
     - what it does
   * - ``tech.py``
     - reads the kit's rule values, pitches, via enclosures and layer numbers
   * - ``template.py``
     - computes the row template (``doc/template.rst``)
   * - ``netlist.py``
     - reads the schematic, folds devices, pairs fingers into columns
   * - ``place.py``
     - orders the columns and orients each finger
   * - ``devices.py``
     - diffusion, gate lines and contact strips of a placement
   * - ``grid.py``
     - the routing grid: every element a net may take, with its shapes, and the pairs of
       elements that touch or sit under a spacing rule
   * - ``candidates.py``
     - negotiated shortest paths, candidate routes for each net, mended within the net,
       with access spurs on pin nets
   * - ``selection.py``
     - CP-SAT picks one candidate per net
   * - ``repair.py``
     - CP-SAT routes again on the grid inside a window where the selection fails
   * - ``route.py``
     - runs the three routing steps and checks every pin's access points
   * - ``access.py``
     - reachable Metal2 access points of a pin
   * - ``draw.py``
     - writes the GDS, with pin shapes and labels on Metal1
   * - ``lef.py``
     - writes the LEF abstract and the site
   * - ``picture.py``
     - draws a PNG of a cell in the kit's layer colours
   * - ``benchmark.py``
     - builds every case alone on one core and writes ``reports/generator.csv``

Placement
---------

The placement is a path through all columns (``AddCircuit`` with a dummy end node).
For every ordered pair of columns and every orientation of their facing fingers, a table
gives the least distance between the two gates. Fingers share their diffusion where the
facing terminals are on one net. A shared diffusion stays without a contact when its
net appears nowhere else. The distances come from Cnt.a, Cnt.c, Cnt.f, Act.b, Act.c,
Gat.b and Gat.d. The first solve minimises the cell width, and the second keeps that
width and minimises the summed horizontal span of every net. The cell is then rounded
up to whole sites and centred.

Split columns
~~~~~~~~~~~~~

A split column holds a PMOS and an NMOS finger on different gates, with the poly cut
between the two bands, so that two single-finger columns share one place in the row.
Both gate contacts must then sit in the band between the diffusions, each Cnt.e and Gat.d
clear of both bands, and the P gate's poly, run down to its contact, must keep Gat.b from
the N gate's poly, run up to its own. ``place.split_pads`` finds the pairs of tracks where
that holds. With the NMOS finger at its full 0.77 um, a PMOS finger of 0.77 um takes its
contact on track 5 and the NMOS one on track 3, and a finger of 0.78 um has no pair. With
the PMOS finger at its full 1.19 um, an NMOS finger of 0.35 um takes its contact on
track 2, and one of 0.36 um has no pair. Every single-finger PMOS column is offered
beside every single-finger NMOS column where a pair exists. A PMOS and an NMOS finger on
the same two diffusion nets but different gates, such as the two halves of a
transmission gate, are offered as a split column too, even where each sits in an
ordinary column, and their partners in those columns are then offered alone. The
placement model holds every column on offer as an optional node of the circuit, and
every finger is placed in exactly one of the nodes that hold it.

``tests/test_split_column.py`` draws one split column at each side of the PMOS limit,
with the contacts on tracks 5 and 3, and runs signoff's DRC on both. The one at 0.77 um is
clean, and the one at 0.78 um fails Gat.d and Cnt.e at its PMOS contact.

Width bound
~~~~~~~~~~~

Before any solve the build prints a lower bound on the cell's width, and at the end the
width reached beside it. The bound takes the largest of two estimates from the same gap
tables that the placement uses. Each row alone holds the same fingers however the columns
pair, and its fingers and its two ends form a cycle, so the least assignment of a
successor to every finger (the Hungarian method) bounds the row. Over whole columns, every
column but the last pays at least its cheapest gap to any column that may follow it, and
a column on offer pays that in equal parts for the fingers it holds. Neither estimate calls the
solver, and both take well under a second.

Routing demand
~~~~~~~~~~~~~~

The span stage also counts, for the gap right of each column, the nets whose span
reaches both sides of it. It sets that against the Metal1 tracks that the column's contact
strips leave free, with one track given back for each strip's own net, and every net over
that count weighs as much as two Metal2 pitches of span. The bound is soft, so that it
moves columns at the least width and never makes the placement fail. A span stage that
finds no solution within its work keeps the order of the width stage.

Spreading and the second placement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the routing finds no layout, the build opens the columns by one Metal2 pitch at each
junction inside the spans where the routing's faults were, and routes again, up to four
times. A junction that a bare shared diffusion holds together never opens. Where the
routing cannot say where its faults are, or no junction lies in them, every junction
opens.

A placement with split columns is narrower but leaves less room between the diffusions.
It may spend half of the work left after placement and is spread once, and where it still
finds no routing the build places the cell again without split columns and routes that
with the rest of the budget.

Routing
-------

The router works on a grid of elements. Metal1 nodes sit on the seven tracks at every
contact column, every gate contact position and every Metal2 track. Metal1 edges join
neighbouring nodes along a track, and up contact columns and Metal2 tracks, down to VSS
and up to VDD. At a gate contact's column a vertical Metal1 edge is offered wherever it
keeps M1.b from every contact strip, which in practice is the band between the
diffusions. Via1 and vertical Metal2 edges sit on the Metal2 tracks, and horizontal Metal2
joins two neighbouring Metal2 tracks on any Metal1 track, one pitch long, at five times
its length in cost. Each gate has a choice of poly contacts.

Poly jumpers join two gates of one net that are neighbours along the row, with no other
gate between them. A jumper runs on a Metal1 track between the two gate centres, as tall
as a gate pad, so that it also fills the Gat.b notch between the pads of two such gates,
and a gate line that stops short of it is carried on to it. It keeps Gat.d from every
diffusion and Gat.b from every other gate. A gate that a jumper reaches may go without a
contact of its own, and a path may pass a gate only along jumpers. A pin whose gates the
jumpers join still takes one contact, so that it has Metal1 for its access points. On tracks 2 to 6, every Metal2 track carries a Via1 landing, the
Metal1 that a Via1 needs with the kit's enclosures, which pin nets take as access spurs.
Beside a landing, a track edge as tall as the landing fills the notch that a plain wire
would leave against a contact column of its own net. Each element carries the shapes it
would draw. The contact strips, rails and gate lines are fixed to their nets.

A cell is routed in three steps.

1. **Candidates.** Negotiated shortest paths route every net in turn. A net grows as a
   tree, each later terminal joined to it by the shortest path from anywhere on it, and
   a terminal that an earlier path already runs through counts as joined. An element that
   another net uses, or that sits under a spacing rule from one, may still be taken at a
   price, which rises with each pass for every element still in dispute, for up to 40
   passes. A pin net adds spurs to two Via1 landings whose Metal2 stripe the other nets
   leave clear, and each landing then holds the elements that would take its access point
   (those whose Via1 crowds its cut, and those whose Metal2 crowds every one of its
   stripes), so that another net taking one is in dispute with the pin as if it had taken
   the pin's own wire. Each route is mended within its net, where a filler closes a gap under a
   spacing rule and a growing edge brings an island up to its minimum area, and a route
   that cannot be mended raises the price of its own elements around the fault. A gate
   contact is never a filler, because any other contact position of a gate overlaps the
   one it has, and contacts of two gates that overlap are never used together, in a
   candidate or a window, because the merged contact is a bar that CntB.a1 refuses. The
   last six distinct routes of each net, its route around the others' final routes, and
   for a pin net every pair of its five cheapest spurs, are its candidates.
2. **Selection.** CP-SAT picks one candidate per net. Two candidates of different nets
   that touch or sit under a spacing rule are never both picked, and each such pair is
   tagged with the rule it breaks. An access point of a pin counts where its candidate is
   picked and one of its Metal2 stripes is clear of every picked candidate of another
   net, and every pin needs two. The objective is the candidates' cost, less a reward of
   120 for each access point of a pin up to four.
3. **Windows.** Where the selection has no answer, a relaxed selection prices clashes and
   missing access instead of forbidding them, and its faults mark spans of x. CP-SAT then
   routes on the grid's elements inside those spans with everything else held, first
   freeing only the nets at fault, then those nets over the whole cell, then every net
   in wider spans, and last the whole cell. The window model is the element model that
   routed whole cells before: an integer flow joins each net's terminals, and minimum
   area and spacing faults inside a net come back as cuts for further rounds. The first
   round stops at its first routing, which may take all of the window's work, and then
   improves on it for 5 units, starting from it. Each further round starts from the whole
   of the last solution and has 5 units. An island under its minimum area counts as
   grown only by an element that shares a grid node with it, and a cut that comes back
   ends the window. A window whose first round spends all its work without a routing
   ends the steps at that width, because in our benchmark runs no wider window found a
   routing where a narrower one had spent its work in vain. The window also holds the two access points
   of every pin, by the same definition.

Holding the access points makes most cells route sooner, and some at a smaller width,
but a few cells route only without it. So where the three steps find no routing at a
width, they run once more on candidates negotiated without holding access points, with
what is left of the work, before the columns are opened.

Every constraint is tagged with the kit rule it encodes, so that a test can remove
exactly one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - tag
     - constraint
   * - ``short``
     - two elements whose shapes touch carry the same net, or one of them is unused
   * - ``M1.b``, ``M2.b``, ``V1.b``, ``Gat.b``, ``Cnt.b``
     - two elements closer than the rule carry the same net, and then an element that
       fills the gap must be used too; where none could, they are never used together
   * - ``M1.d``, ``M2.d``
     - a piece of metal under the minimum area grows, mended in a candidate or added as a
       cut after a window's solve; a used gate contact needs a Metal1 wire at its node
   * - ``access``
     - every pin keeps at least two reachable access points

The costs are the wire length, Metal2 at three times its length, each Via1 at 0.75 um,
each landing at 0.10 um, and a little more for a gate contact moved sideways. After the
routing, ``route.py`` counts every pin's access points on the shapes as drawn with
``access.py`` and fails the build when one has fewer than two.

Access points
-------------

An access point lies on a Metal2 track and a Metal1 track. It is reachable when a Via1,
with its Metal1 enclosure (V1.c on two sides and V1.c1 on the other two, in either
orientation), lies inside the pin's Metal1 and keeps V1.b from every other Via1, and a
Metal2 stripe along the track keeps M2.b from all other Metal2 of the cell. The stripe is
as wide as M2.a, long enough for M2.d, stays inside the row, and covers the Via1 with the
technology LEF's Metal2 enclosure and a Via2 with V2.c and V2.c1 on a Metal3 track, at
the same height or one track above or below. A plain 0.16 um Metal1 wire holds no Via1,
so every pin reaches its access points through landings.

Horizontal Metal2 is held to the same rule as every other element of the routing, so a
pin keeps at least two access points, but a run may still crowd a pin's third or fourth.
The plan asks for horizontal Metal2 only where it takes no access point from a pin, and
that stricter rule is not built. The library's own cells take no horizontal Metal2 today,
and their access counts in ``reports/pin_access.csv`` are unchanged.

Determinism and work
--------------------

Every solve runs on one worker with seed 1 and a limit on deterministic work, never on
seconds. A cell may spend 120 units on placement and routing together. Placement has 10
units per stage, the selection 20, the relaxed selection 5 and each window 20, all within
what is left of the cell's budget. A cell whose work passes its budget fails with a
message that names it. Two builds give byte-identical GDS and LEF, also under two Python
hash seeds (``tests/test_build.py``).

``make`` builds the cells in parallel, one process each and as many at once as the
machine has cores, and prints the summed work of all cells. A solve that ends without a
proven optimum keeps its best layout and says so in ``build/log/CELL.log``. The build
writes that log line by line as it goes and prints each line with the cell's name, so a
build that runs for minutes shows where it is and one that is stopped still leaves its
log. A build that finds no layout fails, and leaves no GDS and no LEF behind.

A device that folds into more fingers than the widest cell could hold is refused before
placement, with a message that names it. The widest cell is 128 sites (61.44 um), and
each finger needs at least its gate length and Gat.b, so a 500 um NMOS, which folds
into 650 fingers, is refused at once instead of searching for minutes.

``--netlist FILE`` reads the cells from one SPICE file of many subcircuits, such as the
kit's own, instead of one file per cell in ``--cells-dir``.

Benchmark
---------

``make bench-generator`` builds every case alone on one core and writes
``reports/generator.csv``. The figures below come from that file, written by
``python -m gd8.benchmark --jobs 6`` on commit cc49f59, six builds at once, each pinned to a
core of its own. The earlier figures of the library cells, cases and first fixtures come
from the same benchmark on commit f4f7704, before access points were held in negotiation
and before the window changes. Work is CP-SAT's deterministic work for placement and
routing together, and for a failed build the row gives only its wall time. The bound is
the width bound that the build prints first, and the placed width is that of the last
placement the build made, before any spreading. Wall times are those of six builds at
once on one machine, and a build's time moved by as much as a factor of two with the load
on the other cores in our runs, while its work did not.

.. list-table::
   :header-rows: 1
   :widths: 18 6 9 9 13 13 16 16

   * - cell
     - devices
     - bound
     - placed
     - width before
     - width now
     - work and time before
     - work and time now
   * - gd8_inv_1
     - 2
     - 1.44 um
     - 1.44 um
     - 1.44 um
     - 1.44 um
     - 0.0, 2.2 s
     - 0.0, 1.6 s
   * - inv_2
     - 2
     - 1.92 um
     - 1.92 um
     - 1.92 um
     - 1.92 um
     - 0.0, 2.8 s
     - 0.0, 2.5 s
   * - inv_4
     - 2
     - 2.88 um
     - 2.88 um
     - 2.88 um
     - 2.88 um
     - 0.0, 3.5 s
     - 0.0, 2.2 s
   * - buf_4
     - 4
     - 3.36 um
     - 3.36 um
     - 3.36 um
     - 3.36 um
     - 46.7, 274 s
     - 34.7, 219 s
   * - gd8_cross_2
     - 4
     - 1.92 um
     - 1.92 um
     - 2.88 um
     - 2.88 um
     - 28.7, 120 s
     - 80.7, 304 s
   * - latch_keeper
     - 13
     - 7.68 um
     - 8.16 um
     - 8.16 um
     - 8.16 um
     - 28.5, 156 s
     - 2.6, 16.2 s
   * - dff_static
     - 26
     - 8.16 um
     - 10.56 um
     - no layout, 808 s
     - no layout, 814 s
     -
     -
   * - mux2_tg
     - 8
     - 2.88 um
     - 3.36 um
     - no layout, 568 s
     - 5.28 um
     -
     - 103.7, 484 s
   * - dffr_shaped
     - 33
     - 16.32 um
     - 22.08 um
     - no layout, 916 s
     - no layout, 995 s
     -
     -
   * - dffr_gate_c
     - 37
     - 14.40 um
     - 18.24 um
     - no layout, 989 s
     - no layout, 992 s
     -
     -
   * - four_stack_inverter
     - 8
     - 4.80 um
     - 4.80 um
     - 6.24 um
     - 4.80 um
     - 46.2, 256 s
     - 8.4, 39.3 s
   * - long_channel_oai
     - 6
     - 4.80 um
     - 4.80 um
     - 4.80 um
     - 4.80 um
     - 0.0, 5.6 s
     - 0.0, 4.7 s
   * - long_channel_stack
     - 8
     - 6.24 um
     - 6.24 um
     - no layout, 512 s
     - no layout, 561 s
     -
     -
   * - oai_buffered
     - 12
     - 6.24 um
     - 6.72 um
     - no layout, 544 s
     - no layout, 622 s
     -
     -
   * - or3_stacked
     - 16
     - 8.16 um
     - 8.64 um
     - 12.48 um
     - 8.64 um
     - 90.3, 412 s
     - 59.0, 322 s
   * - six_stack_nand
     - 12
     - 6.72 um
     - 7.20 um
     - 12.96 um
     - 12.96 um
     - 83.9, 387 s
     - 115.0, 601 s
   * - mixed_series_twelve
     - 12
     - 3.84 um
     - 4.32 um
     - 4.32 um
     - 4.32 um
     - 20.2, 69.1 s
     - 32.8, 143 s
   * - wide_long_channel_stack
     - 12
     - 9.12 um
     - 9.12 um
     - 9.12 um
     - 9.12 um
     - 3.5, 21.2 s
     - 31.2, 185 s
   * - wide_pullup_long_channel
     - 10
     - 7.68 um
     - 7.68 um
     - 7.68 um
     - 7.68 um
     - 6.5, 38.4 s
     - 17.3, 83.3 s
   * - dffr_master
     - 11
     - 6.24 um
     - 9.60 um
     - 13.92 um
     - 12.96 um
     - 68.5, 301 s
     - 118.6, 565 s
   * - dffr_master_core
     - 10
     - 4.32 um
     - 5.76 um
     - no layout, 480 s
     - no layout, 548 s
     -
     -
   * - dffr_sense
     - 17
     - 6.72 um
     - 9.60 um
     - no layout, 446 s
     - no layout, 549 s
     -
     -
   * - five_stack_pullup_buffered
     - 12
     - 6.72 um
     - 6.72 um
     - not built
     - 9.12 um
     -
     - 41.9, 202 s
   * - nand4_stack_buffered
     - 10
     - 5.28 um
     - 5.76 um
     - not built
     - no layout, 558 s
     -
     -
   * - mixed_stack_buffered
     - 10
     - 5.28 um
     - 5.28 um
     - not built
     - 12.00 um
     -
     - 106.1, 524 s
   * - long_channel_aoi_buffered
     - 10
     - 6.72 um
     - 6.72 um
     - not built
     - 6.72 um
     -
     - 22.4, 134 s
   * - complex_eighteen
     - 18
     - 10.08 um
     - 10.56 um
     - not built
     - no layout, 762 s
     -
     -
   * - five_stack_nand
     - 10
     - 5.76 um
     - 5.76 um
     - not built
     - 10.08 um
     -
     - 5.1, 52.0 s
   * - four_stack_nand
     - 8
     - 4.80 um
     - 4.80 um
     - not built
     - 7.68 um
     -
     - 50.0, 194 s


The table shows 28 of the 37 cases with a layout, but dffr_master's layout of this run
fails the kit's DRC (see below), and with the generator mended it finds no layout, so 27
lay out, and 26 with the generator as it stands, which also loses sg13g2_dlhq_1 (below). Of the 22 cases of the earlier run, 14 lay out now as 14 did then, because
mux2_tg gained a layout and dffr_master lost its own. None of the others got wider. mux2_tg lays out for the first
time, at 5.28 um. four_stack_inverter came down from 6.24 to 4.80 um, its width bound,
and from 256 s to 39 s, and or3_stacked from 12.48 to 8.64 um. latch_keeper takes 16 s
where it took 156 s. Several cases got slower, though, and the 22 cases took 134 minutes
in all where they took 122. gd8_cross_2 takes 304 s where it took 120 s,
wide_long_channel_stack 185 s where it took 21 s, and six_stack_nand spends 115 of its
120 units, so a small change could cost its layout. Five of the seven gates of the second
draw lay out, and nand4_stack_buffered and complex_eighteen do not.

Kit netlists
~~~~~~~~~~~~

The benchmark also builds eight of the kit's own cells, read in place from the kit's
SPICE file, and sets each width against the kit's, from the SIZE of its MACRO in the
kit's LEF. They are laid out only in the benchmark's run folder and never enter the
library. The earlier figures come from ``python -m gd8.benchmark --sets kit --jobs 3`` on
commit 9d40d53 with only the in-place reading added, before any routing change of this
run. The target is the kit's width at most (1.25 times for xor2_1 and mux2_1), in under a
minute on one core.

.. list-table::
   :header-rows: 1
   :widths: 18 6 10 16 16 17 17

   * - cell
     - devices
     - kit width
     - width before
     - width now
     - work and time before
     - work and time now
   * - sg13g2_nand2_1
     - 4
     - 1.92 um
     - 1.92 um (1.00 x)
     - 1.92 um (1.00 x)
     - 0.0, 11.2 s
     - 0.0, 1.6 s
   * - sg13g2_nor2_1
     - 4
     - 1.92 um
     - 1.92 um (1.00 x)
     - 1.92 um (1.00 x)
     - 0.0, 2.5 s
     - 0.0, 1.8 s
   * - sg13g2_a21oi_1
     - 6
     - 2.40 um
     - 2.40 um (1.00 x)
     - 2.40 um (1.00 x)
     - 3.2, 19.5 s
     - 4.3, 19.8 s
   * - sg13g2_o21ai_1
     - 6
     - 2.40 um
     - 2.40 um (1.00 x)
     - 2.40 um (1.00 x)
     - 30.4, 123 s
     - 1.8, 11.5 s
   * - sg13g2_a22oi_1
     - 8
     - 2.88 um
     - 2.88 um (1.00 x)
     - 2.88 um (1.00 x)
     - 0.0, 13.3 s
     - 0.0, 3.7 s
   * - sg13g2_xor2_1
     - 10
     - 3.84 um
     - 4.32 um (1.13 x)
     - 4.32 um (1.13 x)
     - 30.4, 147 s
     - 21.7, 95.1 s
   * - sg13g2_mux2_1
     - 12
     - 4.80 um
     - 7.68 um (1.60 x)
     - 7.20 um (1.50 x)
     - 102.8, 842 s
     - 52.4, 244 s
   * - sg13g2_dlhq_1
     - 18
     - 8.16 um
     - 7.68 um (0.94 x)
     - 7.68 um (0.94 x)
     - 40.0, 174 s
     - 39.6, 152 s


All eight lay out in this run, and five meet both targets. sg13g2_xor2_1 is within its width target at
1.13 times the kit's, but takes 95 s. sg13g2_dlhq_1 is narrower than the kit's at 0.94
times, but takes 152 s. sg13g2_mux2_1 misses both, at 1.50 times the kit's width and 244 s,
though it was 1.60 times and 842 s before. The kit's row is 3.78 um high against our
3.36 um, and at the kit's 4.80 um our placement of mux2_1 has no routing at all. The
whole-cell window proves that in its presolve, and the proof goes when the M1.b pairs
are left out of the model, so it is Metal1 spacing that leaves no room.

Built again at ff32a81, after the mending of gate contacts described below,
sg13g2_mux2_1 comes out at 6.24 um (1.30 times, 172 s), and sg13g2_dlhq_1 runs past its
budget before routing and has no layout, so the generator as it stands loses dlhq_1. The
other six are as in the table.

signoff's drc, lvs, lef and abutment checks were run on the layouts of this run that
``make tap-corners`` and ``make case`` do not judge, by ``signoff run
tests/cases/benchmark.toml --only drc,lvs,lef,abutment`` and, for the kit cells against the
kit's netlists, ``signoff run tests/cases/benchmark_kit.toml --only drc,lvs,lef,abutment``.
All passed but one. dffr_master failed CntB.a1 and CntB.h1 on a contact bar, two contact
positions of one gate that the mending had added as Metal1 growth. The generator after
cc49f59 takes no gate contact as a filler, and dffr_master built again at ff32a81 ran past
its budget before routing, so ``tests/cases/benchmark.toml`` no longer lists it. Its
12.96 um in the table is not a layout. ``make case`` at cc49f59 laid out latch_keeper and
mux2_tg, and both passed the same checks.

What changed
~~~~~~~~~~~~

We tried the changes on a handful of cases before the benchmark, each build alone on a
core, and did not measure them one at a time across it. Holding the access points in
negotiation is the change that moved widths. With it four_stack_inverter routed at
4.80 um, and at 6.24 um without it, and sg13g2_o21ai_1 took 1.0 units of work where it
took 15.4. Held access points alone made mixed_series_twelve and wide_long_channel_stack
wider (5.28 and 10.08 um) and cost dffr_master its layout, and the second negotiation
without them is there to win those back, which it does for the first two. Before holding came in, limiting a window's
first round to 5 units of search on the objective halved the work of sg13g2_o21ai_1, from
30 to 15 units. That limit restarted the search from scratch where the round found
nothing, so the first round now stops at its first routing instead, and we have not
measured the two against each other beyond a few cases, where neither was better
throughout. A first round without the objective found its routing no sooner, and its
routing was so poor that the rounds after it found nothing, so sg13g2_xor2_1 came out at
5.76 um in that trial instead of 4.32 um. Routing the nets at fault again around the
others' picks, and then the nets in each one's way around it, cost more work in three
of the six cases where we measured it and saved work in one, and is not in the generator.

Known misses
------------

These cases stay in ``tests/cases`` and ``tests/fixtures`` and fail today. CI does not
build them, the benchmark lists them as ``no layout``, and ``tests/cases/misses`` holds the
cases among them that ``make case`` builds. Each ran out of its budget of 120 units, and
each row gives the relaxed selection's clashes with access points held and then without.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - case
     - devices
     - result at cc49f59
   * - ``dff_static.spice``
     - 26
     - A static master-slave flip-flop with clocked inverters, 13 columns at 10.56 um
       against a bound of 8.16 um. No split column is used. 24 and 24 clashes are left,
       and then 17 and 18 one width out.
   * - ``dffr_shaped.spice``
     - 33
     - Shaped like gd8_dffr_1 with N4 under P5 and C1 at 4 x 1 um. Four split columns put
       it at 21.12 um (44 sites), where 53 and 54 clashes are left, and placed again without
       them at 22.08 um it leaves 21 and 21. The bound is 16.32 um.
   * - ``dffr_gate_c.spice``
     - 37
     - gd8_dffr_1 with the gate-C column. Three split columns keep it at 18.24 um
       (38 sites) and leave 45 and 34 clashes, and placed without them it leaves 41 and 33.
   * - ``long_channel_stack.spice``
     - 8
     - Folded stacks at L = 0.30 um, 8 columns at 6.24 um. Two, then one clash is left at
       three widths.
   * - ``oai_buffered.spice``
     - 12
     - 11 columns at 6.72 um. Six and five clashes are left, then five and four, then one.
   * - ``dffr_master_core.spice``
     - 10
     - The master without C1 and at L = 0.13 um. One split column at 5.76 um leaves seven
       and three clashes, and placed without it the cell leaves nine and seven.
   * - ``dffr_sense.spice``
     - 17
     - The clock delay, sense stage and reset of gd8_dffr_1. Three split columns put it
       at 8.16 um and leave six and six clashes, and placed without them at 9.60 um it
       leaves four and four.
   * - ``nand4_stack_buffered.spice``
     - 10
     - 9 columns at 5.76 um. Four and four clashes are left, then three and two one width
       out.
   * - ``dffr_master.spice``
     - 11
     - The flip-flop's master, built at ff32a81. Three split columns at 8.16 um leave five,
       seven and two clashes, and placed without them at 9.60 um it leaves four and two,
       and the work is then spent. It laid out at 13.92 um at f4f7704.
   * - ``complex_eighteen.spice``
     - 18
     - 18 columns at 10.56 um. Nine and 14 clashes are left, then ten and ten one width
       out, and at the next width the relaxed selection finds no choice within its work.

A case that runs out of its budget in the split placement's windows leaves little for
the ordinary one, so the clash counts of the second placement come from fewer rounds.
