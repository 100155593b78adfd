Pin access and the routed block
===============================

A router reaches a gd8 pin from above. It drops a Via1 onto the pin's Metal1 from a
vertical Metal2 track, and goes on up through a Via2 to a horizontal Metal3 track. We
count, for every signal pin, the places where that can be done without touching anything
else in the cell, and we route a block of our cells with OpenROAD to see that the router
agrees.

Access points
-------------

A reachable access point is a point on a Metal2 track and a Metal1 track where all of the
following hold.

* A Via1 fits inside the pin's Metal1 with the kit's Metal1 enclosure, V1.c on two sides
  and V1.c1 on the other two, in either orientation. Metal1 is never added around the
  via.
* The Via1 keeps V1.b from every other Via1 of the cell.
* A Metal2 patch of minimum area (M2.d), as wide as the Via1 or Via2 with their Metal2
  enclosures need, runs along the track from the Via1 to a Via2 on the nearest Metal3
  track, and keeps M2.b from every other Metal2 of the cell. That is the way up, and it
  crosses none of the cell's own Metal2.

``src/gd8/access.py`` applies this to the LEF of a cell. Pin shapes on Metal1 are the
landing, and the Metal2 and Via1 of other pins and of the OBS are what the patch and the
via must clear. The same functions count the access points that the generator keeps while
it routes a cell.

Each library is counted on its own tracks. Metal1 tracks are at y = 0.42 k inside the
cell for both. Our Metal2 tracks are at x = 0.24 + 0.48 k, half a site in, so that none
lies on a cell edge. The kit draws its pins for the technology LEF's Metal2 offset,
x = 0.48 k, and counted on our tracks both pins of sg13g2_inv_1 would find none, so its
cells are counted on theirs.

``python -m gd8.access --csv`` writes ``reports/pin_access.csv`` for every gd8 cell and
for the kit's sg13g2_inv_1 and sg13g2_dfrbp_1, read in place from the kit's LEF. The
build writes it again into ``build/reports/`` and signoff's rebuilt check compares the two.

.. list-table:: Access points per signal pin (``reports/pin_access.csv``, commit c4e6c8c)
   :header-rows: 1
   :widths: 30 20 20 30

   * - cell
     - pin
     - direction
     - access points
   * - gd8_inv_1
     - A
     - input
     - 2
   * - gd8_inv_1
     - Y
     - output
     - 4
   * - sg13g2_inv_1
     - A
     - input
     - 1
   * - sg13g2_inv_1
     - Y
     - output
     - 6
   * - sg13g2_dfrbp_1
     - CLK
     - input
     - 1
   * - sg13g2_dfrbp_1
     - D
     - input
     - 2
   * - sg13g2_dfrbp_1
     - Q
     - output
     - 3
   * - sg13g2_dfrbp_1
     - Q_N
     - output
     - 6
   * - sg13g2_dfrbp_1
     - RESET_B
     - input
     - 1

Our inverter's worst pin has two points against the kit inverter's one, in 1.44 um
against the kit's 1.44 um. The kit's flip-flop has two pins with a single point, so a
router that cannot use that point must reach CLK or RESET_B by Metal1 inside the row.
The ``pin_access`` row asks for two on every pin of every gd8 cell.

.. figure:: pin_access_inv_1.png
   :width: 50%

   gd8_inv_1 with its access points marked, A on the left and Y on the right, drawn by
   ``make picture`` from the GDS and the LEF.

Against OpenROAD
----------------

``block/studies/openroad_access.py`` keeps one gd8_inv_1 of the routed block, deletes the
other instances and runs the detailed router's pin access analysis on it, once per
orientation. We ran it on the block of commit c4e6c8c.

.. list-table:: gd8_inv_1 access points, ours against OpenROAD's, in the cell's R0 frame
   :header-rows: 1
   :widths: 12 22 33 33

   * - pin
     - ours
     - OpenROAD, flow setting
     - OpenROAD, ``-min_access_points 30``
   * - A
     - 2, at y = 1.26 and 1.68
     - 3, ours and y = 1.47
     - 5, the three and two off the Metal2 track at x = 0.405 and 0.48
   * - Y
     - 4, at x = 1.20, y = 0.84 to 2.10
     - 4, the same points
     - 28, ours and 24 off the Metal2 tracks at x = 0.96 to 1.12

At the flow's setting OpenROAD finds every point we find, and one more on A at y = 1.47,
halfway between Metal1 tracks 3 and 4. Its router accepts a via off the Metal1 tracks
because the wire leaves on Metal2, and our definition does not count it. Asked for more,
OpenROAD also offers points between the Metal2 tracks, which need a Metal2 jog before the
wire reaches a track. We count neither kind, so our figure is the smaller one and the
row is judged on it. The MX orientation gives the same counts in its own frame.

Routed block
------------

``make block`` places and routes 12 chains of 32 gd8_inv_1 in a core of 67.2 by 67.2 um,
20 rows of 140 sites, at 41% utilisation. ``block/platform/`` holds our platform for
OpenROAD-flow-scripts.

.. list-table:: gd8 platform
   :header-rows: 1
   :widths: 30 70

   * - item
     - setting
   * - site and cells
     - gd8Site, our LEF merged into one file after the site, with the kit's technology LEF
   * - Liberty
     - tt, which the flow reads; ss is given as the slow corner's file for a run with
       ``CORNERS``, which the block does not make yet
   * - tracks
     - Metal1, Metal3 and Metal5 horizontal at 0.42 um; Metal2 and Metal4 vertical at
       0.48 um, offset 0.24 um from the core, which starts on a whole site
   * - power
     - Metal1 followpins at the drawn rail width of 0.28 um, and Metal4 straps of 1.2 um
       every 24 um that carry the block's supply pins
   * - taps
     - ``tapcell -distance 18`` with gd8_tap_1
   * - fill
     - gd8_fill_2 and gd8_fill_1
   * - routing
     - Metal2 to Metal5, pins on Metal3 and Metal4 at the die edge

The library has no buffer yet, and the flow's resizer stops on any repair call without
one. ``block/platform/resizer.tcl`` turns timing repair and buffer insertion into a note,
and skips clock tree synthesis while every clock of the block is virtual.

``block/report.py`` reads three figures from the flow. Pins without access are the
``#stdCellPinNoAp`` and ``#macroNoAp`` counts of the pin access section of the detailed
route log. Route violations are the last violation count of detailed routing in the same
log. The tap distance is computed from the final DEF.

For the tap distance we take, for every cell other than a tap and for each well, the
largest distance from any point of the cell's outline to the centre of the nearest tie
that serves it. Substrate ties serve every row. An NWell tie serves its own row and the
row that shares its VDD rail, because the NWell of those two rows is one region. The
cell is cut into slices of one site and each slice is measured to the single tie that is
nearest to its farthest corner, so the figure is never below the true distance from a
diffusion to its tie.

.. list-table:: Routed block (CI run of commit 76a2772)
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - limit
   * - pins without an access point
     - 0
     - 0 (``block_access``)
   * - detailed route violations
     - 0
     - 0 (``block_route``)
   * - largest distance to an NWell tie
     - 18.636 um
     - 20 um (``block_taps``)
   * - largest distance to a substrate tie
     - 18.628 um
     - 20 um (``block_taps``)
   * - kit DRC and LVS in signoff's routed check
     - no violation, 768 devices match
     - clean

The flow took 79 s of the CI run's block stage on two cores.

The first iteration of detailed routing left one Metal2 short, which the next iteration
cleared. The farthest cell from a tie is the first cell of an FS row. tapcell puts the
first tap of those rows twice the distance in, 35.5 um from the row start, so within its
own row that cell is 36 um from a tie. Its NWell is shared with the row below, whose
first tap is 17.8 um in, and that tie is 18.6 um away. The block therefore meets LU.a and
LU.b because the rows come in pairs that share a well, and the report measures it that
way. The planted fault ``tap_distance_36`` gives tapcell 36 um and the report must then
miss ``block_taps``.

signoff does not judge these figures. It wants every command bench to read the netlist of
a cell, and these come from the LEF and from the routed block, so the four rows stand in
``signoff/pending`` with a reason that starts with ``tool:``. ``make rows`` runs both
reports, compares each figure with its row in ``signoff/gd8.limits.toml`` and fails on a
miss, and ``make test`` runs it.
