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
   * - ``route.py``
     - routes every net inside the cell
   * - ``draw.py``
     - writes the GDS, with pin shapes and labels on Metal1
   * - ``lef.py``
     - writes the LEF abstract and the site
   * - ``picture.py``
     - draws a PNG of a cell in the kit's layer colours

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

Placement does not look ahead to routing. When the routing finds no layout, the build
spreads the columns apart by one Metal2 pitch at every junction that no bare shared
diffusion holds together, and routes again, up to three pitches.

Routing
-------

The router works on a grid of elements. Metal1 nodes sit on the seven tracks at every
contact column, every gate contact position and every Metal2 track. Metal1 edges join
neighbouring nodes along a track, and up contact columns and Metal2 tracks, down to VSS
and up to VDD. Via1 and Metal2 edges sit on the Metal2 tracks, and each gate has a
choice of poly contacts. Each element carries the shapes it would draw. The contact
strips, rails and gate lines are fixed to their nets.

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
     - a piece of metal under the minimum area grows, added as a cut after a solve
   * - spacing tags again
     - a spacing or notch fault inside one net found in a solution, added as a cut

An integer flow joins each net's terminals. A pin net also sends a unit of flow to every
node it uses, so that the pin stays in one piece. The objective is the wire length, with
Metal2 at three times its length and each Via1 at 0.75 um, less a reward for each Metal2
track that a pin's Metal1 crosses on tracks 2 to 6, up to four per pin. Gate contacts
moved sideways cost a little more than centred ones.

The solver starts from a routing found by negotiated shortest paths. Each net is routed
one after the other, and elements that clash with another net may be taken at a price.
The price rises with each pass for every element still in dispute, until no two nets
clash. After each solve, pieces of a net that reach none of its terminals are dropped.
The minimum-area rules and the spacing inside one net are then checked on the merged
shapes, and each fault comes back as a cut for another round, at most 30 rounds.

Determinism
-----------

Every solve runs on one worker with seed 1 and a limit on deterministic work, never on
seconds. Placement has 20 units per stage. Routing has 10 units per round, doubled up to
four times for a round that finds nothing. Two builds give byte-identical GDS and LEF
(``tests/test_build.py``).

A solve that ends without a proven optimum keeps its best layout and says "feasible, not
proven optimal" in ``build/log/CELL.log``. A solve that finds no layout fails the build,
which then leaves no GDS and no LEF behind.

Results
-------

The figures come from the build logs in ``build/log`` and ``build/cases/log``, written by
``make`` and ``make case`` on the commit that adds this table. gd8_tap_1 and the fills
are drawn from the template and need no solver. Placement took 0.00 units of work on
gd8_inv_1 and 0.46 on latch_keeper.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 14 20 12

   * - cell
     - devices
     - columns
     - width
     - placement
     - routing
     - routing work
   * - gd8_inv_1
     - 2
     - 1
     - 1.44 um
     - optimal
     - optimal, 1 round
     - 1.48
   * - latch_keeper
     - 13
     - 11
     - 10.08 um
     - optimal
     - feasible, not proven optimal, 6 rounds
     - 60.0
   * - inv_2
     - 2
     - 2
     - 1.92 um
     - optimal
     - optimal, 1 round
     - 0.20
   * - inv_4
     - 2
     - 4
     - 2.88 um
     - optimal
     - optimal, 1 round
     - 0.33
   * - buf_4
     - 4
     - 5
     - 3.36 um
     - optimal
     - optimal, 5 rounds
     - 2.52

``latch_keeper`` is ``tests/cases/latch_keeper.spice``: a clocked latch whose keeper uses
0.30 um devices, with a 2/1 um NMOS capacitor folded into three fingers. ``make case``
took 4 min 55 s here, most of it routing, and signoff's drc, lvs, lef and abutment checks
passed on it. Two builds of it with different Python hash seeds gave byte-identical GDS
and LEF.

``inv_2``, ``inv_4`` and ``buf_4`` in ``tests/cases`` are the cells of the abutment
case. The two inverters have twice and four times the drive of gd8_inv_1 in two and four
fingers, and the buffer drives through a four-finger output stage. Their rows come from
the logs of ``make tap-corners`` on the commit that adds them, where signoff's drc, lvs,
lef and abutment checks passed on them with the library. ``gd8.build`` built the three
in 29 s on one core here, on the same sources.

Limits
------

A finger needs at least 0.30 um of diffusion, so that one contact fits, and the generator
refuses narrower devices. ``tests/cases/gd8_cross_2.spice``, where two nets swap sides
between the N and P rows, finds no layout at its least width of 1.92 um and routes once
spread by three pitches, at 3.36 um. Its build took 74 s here, with ``gd8.build`` on
the commit that adds the spread.

Known misses
------------

These cases stay in ``tests/cases`` and fail today. CI does not build them.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - case
     - devices
     - result
   * - ``dff_static.spice``
     - 26
     - A static master-slave flip-flop with clocked inverters. Placement gives 13 columns
       and 10.56 um without a proven optimum. The routing is proven infeasible at that
       width and at each of the three spreads, in 3 min 35 s with ``gd8.build`` on the
       commit that adds the spread. The negotiated first routing ends with the clock nets
       CLKB and CLKI contending for Metal1 track 3 across most of the cell: with Metal2
       only vertical, every long horizontal run must share tracks 2 to 5 between the
       diffusion bands. The flip-flops of the plan are about this size, so their layout
       needs more routing room than this generator offers yet.
