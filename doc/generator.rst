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
   that cannot be mended raises the price of its own elements around the fault. The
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
``python -m gd8.benchmark --jobs 6`` on commit f4f7704, six builds at once, each pinned to a
core of its own. The earlier figures come from the same benchmark run on commit 522b550,
before split columns, poly jumpers, horizontal Metal2 and the vertical Metal1 at gate
contacts, with four builds at once. Work is CP-SAT's deterministic work for placement and
routing together, and for a failed build the row gives only its wall time. The bound is
the width bound that the build prints first, and the placed width is that of the last
placement the build made, before any spreading.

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
     - 0.0, 2.0 s
     - 0.0, 2.2 s
   * - inv_2
     - 2
     - 1.92 um
     - 1.92 um
     - 1.92 um
     - 1.92 um
     - 2.5, 19.9 s
     - 0.0, 2.8 s
   * - inv_4
     - 2
     - 2.88 um
     - 2.88 um
     - 2.88 um
     - 2.88 um
     - 0.0, 2.9 s
     - 0.0, 3.5 s
   * - buf_4
     - 4
     - 3.36 um
     - 3.36 um
     - 3.36 um
     - 3.36 um
     - 27.1, 178 s
     - 46.7, 274 s
   * - gd8_cross_2
     - 4
     - 1.92 um
     - 1.92 um
     - 3.36 um
     - 2.88 um
     - 20.1, 95.4 s
     - 28.7, 120 s
   * - latch_keeper
     - 13
     - 7.68 um
     - 8.16 um
     - 10.08 um
     - 8.16 um
     - 0.5, 7.9 s
     - 28.5, 156 s
   * - dff_static
     - 26
     - 8.16 um
     - 10.56 um
     - no layout, 878 s
     - no layout, 808 s
     -
     -
   * - mux2_tg
     - 8
     - 2.88 um
     - 3.36 um
     - not built
     - no layout, 568 s
     -
     -
   * - dffr_shaped
     - 33
     - 16.32 um
     - 22.08 um
     - not built
     - no layout, 916 s
     -
     -
   * - dffr_gate_c
     - 37
     - 14.40 um
     - 18.24 um
     - not built
     - no layout, 989 s
     -
     -
   * - four_stack_inverter
     - 8
     - 4.80 um
     - 4.80 um
     - 7.68 um
     - 6.24 um
     - 80.3, 453 s
     - 46.2, 256 s
   * - long_channel_oai
     - 6
     - 4.80 um
     - 4.80 um
     - 8.64 um
     - 4.80 um
     - 78.3, 430 s
     - 0.0, 5.6 s
   * - long_channel_stack
     - 8
     - 6.24 um
     - 6.24 um
     - no layout, 644 s
     - no layout, 512 s
     -
     -
   * - oai_buffered
     - 12
     - 6.24 um
     - 6.72 um
     - no layout, 662 s
     - no layout, 544 s
     -
     -
   * - or3_stacked
     - 16
     - 8.16 um
     - 8.64 um
     - no layout, 773 s
     - 12.48 um
     -
     - 90.3, 412 s
   * - six_stack_nand
     - 12
     - 6.72 um
     - 7.20 um
     - no layout, 708 s
     - 12.96 um
     -
     - 83.9, 387 s
   * - mixed_series_twelve
     - 12
     - 3.84 um
     - 4.32 um
     - no layout, 544 s
     - 4.32 um
     -
     - 20.2, 69.1 s
   * - wide_long_channel_stack
     - 12
     - 9.12 um
     - 9.12 um
     - 14.40 um
     - 9.12 um
     - 112.3, 730 s
     - 3.5, 21.2 s
   * - wide_pullup_long_channel
     - 10
     - 7.68 um
     - 7.68 um
     - no layout, 612 s
     - 7.68 um
     -
     - 6.5, 38.4 s
   * - dffr_master
     - 11
     - 6.24 um
     - 9.60 um
     - no layout, 643 s
     - 13.92 um
     -
     - 68.5, 301 s
   * - dffr_master_core
     - 10
     - 4.32 um
     - 5.76 um
     - no layout, 734 s
     - no layout, 480 s
     -
     -
   * - dffr_sense
     - 17
     - 6.72 um
     - 9.60 um
     - no layout, 664 s
     - no layout, 446 s
     -
     -


Fourteen of 22 cases lay out, where nine of 19 did, and the summed wall time fell from 146
to 122 minutes. Five fixtures lay out for the first time, dffr_master among them at 29
sites, and every cell that laid out before lays out again, none of them wider.
long_channel_oai came down from 8.64 to 4.80 um and from 430 s to 6 s, and
wide_long_channel_stack from 14.40 to 9.12 um and from 730 s to 21 s. latch_keeper and
gd8_cross_2 are narrower by four sites and one, but latch_keeper now takes 156 s where it
took 8 s, because its split placement routes only in a window, and buf_4 takes 274 s where
it took 178 s. The three new cases find no layout.

signoff's drc, lvs, lef and abutment checks pass on every benchmark layout that is not in
``make tap-corners``, by ``signoff run tests/cases/benchmark.toml --only
drc,lvs,lef,abutment`` and ``signoff run tests/cases/latch_keeper.toml --only
drc,lvs,lef,abutment`` on the layouts of this run.

We did not measure the levers one at a time across the benchmark. Built again at 257974f
with one lever taken out at a time, long_channel_oai lost its layout without horizontal
Metal2 and kept 4.80 um without any of the others, and mixed_series_twelve came out at
5.28 um instead of 4.32 um without horizontal Metal2, without poly jumpers or without the
vertical Metal1 at gate contacts, and at 4.32 um without split columns. dffr_master
without split columns laid out at the same 13.92 um in 44 s, where the build that tries
split columns first took 374 s in that run.

Known misses
------------

These cases stay in ``tests/cases`` and ``tests/fixtures`` and fail today. CI does not
build them, the benchmark lists them as ``no layout``, and ``tests/cases/misses`` holds the
cases among them that ``make case`` builds. Each ran out of its budget of 120 units.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - case
     - devices
     - result
   * - ``dff_static.spice``
     - 26
     - A static master-slave flip-flop with clocked inverters, 13 columns at 10.56 um
       against a bound of 8.16 um. No split column is used. 24 and then 18 clashes are
       left at two widths.
   * - ``dffr_shaped.spice``
     - 33
     - Shaped like gd8_dffr_1 with N4 under P5 and C1 at 4 x 1 um. Four split columns put
       it at 21.12 um (44 sites), where 54 clashes are left, and placed again without them
       at 22.08 um it leaves 21. The bound is 16.32 um.
   * - ``dffr_gate_c.spice``
     - 37
     - gd8_dffr_1 with the gate-C column. Three split columns keep it at 18.24 um
       (38 sites) and leave 34 and 42 clashes, and placed without them it leaves 33.
   * - ``mux2_tg.spice``
     - 8
     - The transmission-gate mux. Its transmission-gate halves pair in two split columns
       at 3.36 um, which align A0 and A1 in both rows but cross S and S_B between the two
       columns. Four and then one clash are left at two widths, and placed without them it
       leaves one to five at three widths. A window over the whole cell at 4.80 um found a
       routing only after 80 units of work, more than a cell's budget leaves it.
   * - ``long_channel_stack.spice``
     - 8
     - Folded stacks at L = 0.30 um, 8 columns at 6.24 um. One or two clashes are left at
       three widths.
   * - ``oai_buffered.spice``
     - 12
     - 11 columns at 6.72 um. Four or five clashes are left at two widths.
   * - ``dffr_master_core.spice``
     - 10
     - The master without C1 and at L = 0.13 um. One split column at 5.76 um leaves three
       clashes, and placed without it the cell leaves seven.
   * - ``dffr_sense.spice``
     - 17
     - The clock delay, sense stage and reset of gd8_dffr_1. Three split columns put it
       at 8.16 um and leave six clashes, and placed without them at 9.60 um it leaves four.

A case that runs out of its budget in the split placement's windows leaves little for
the ordinary one, so the clash counts of the second placement come from fewer rounds.

