Row template
============

Every gd8 cell sits on one 8-track row of IHP SG13G2. The row is 3.36 um high on a
0.48 um site, against the kit's 3.78 um. NMOS devices sit along the VSS rail at the
bottom, PMOS devices along the VDD rail at the top, and gate contacts in the band
between them. Rows are flipped in pairs so that neighbouring rows share a rail and an
NWell.

``src/gd8/template.py`` computes every value below once, in 5 nm units, from the rule
values of the kit's DRC deck (``sg13g2_tech_default.json``), the pitches and via
enclosures of its technology LEF, and the layer numbers of its stream layer map
(``sg13g2.map``) and KLayout layer table (``sg13g2.lyp``). The map names only metals and
vias, so the front-end layers come from the table, and the two must agree where both
name a layer. The deck's value table has no M2.c1, so the Metal2 endcap over Via1 comes
from the LEF's Via1 enclosure. Every generator reads the template from there. Where the
rules leave a window, the template computes the window and checks its choice against
it. The values in the tables are the ones ``tests/test_template.py`` checks against the
installed kit.

Grid
----

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - item
     - value
     - set by
   * - site ``gd8Site``
     - 0.48 x 3.36 um
     - Metal2 pitch wide, eight Metal1 pitches high (technology LEF)
   * - Metal1 tracks
     - horizontal, y = 0.42 k, k = 1 to 7
     - Metal1 pitch 0.42 um
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 k
     - Metal2 pitch 0.48 um, offset by half a pitch so that no track lies on a cell edge
   * - rails
     - Metal1, 0.28 um wide, centred on y = 0 (VSS) and y = 3.36 (VDD)
     - under the 0.30 um width at which M1.e asks 0.22 um, and 0.20 um clear of track 1,
       which M1.b (0.18 um) allows
   * - cell edges
     - Activ 0.105 um, GatPoly and Metal1 0.09 um, Metal2 0.105 um inside
     - half of Act.b, Gat.b, M1.b and M2.b, so that any two cells abut

Devices
-------

The outermost source and drain contacts sit on tracks 1 and 7, so the NMOS band starts
and the PMOS band ends at a fixed height. A gate contact on track 3 or 4 must stay
Cnt.e clear of both bands, which bounds the width of a finger. Wider devices are folded.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - item
     - value
     - set by
   * - NMOS diffusion
     - from y = 0.27 um, fingers up to 0.77 um wide
     - track 1 less half of Cnt.a and Cnt.c; top no higher than track 3 less half of
       Cnt.a and Cnt.e
   * - PMOS diffusion
     - up to y = 3.09 um, fingers up to 1.19 um wide
     - track 7 plus half of Cnt.a and Cnt.c; bottom no lower than track 4 plus half of
       Cnt.a and Cnt.e
   * - least finger width
     - 0.30 um
     - one contact with Cnt.c on both sides
   * - gate contact
     - 0.30 x 0.30 um poly pad on a Metal1 track, centred on the gate or moved 0.135 um
       towards the side whose contact column is not in use
     - Cnt.d; the move keeps the pad's Metal1 M1.b clear of the other contact column
   * - contact strip
     - Metal1 as wide as the contacts, widened to 0.26 um at the rail end
     - M1.c1 lets a contact take its endcap enclosure on two opposite sides, so the strip
       stops flush with the outermost contact and keeps M1.b from the rail

Wells and implants
------------------

NWell and pSD share one edge at the same height in every cell, so cells abut and rows
flip without a seam. The edge is the middle of the window that the rules leave.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - item
     - value
     - set by
   * - NWell and pSD lower edge
     - y = 1.47 um, inside a window from 1.35 to 1.59 um
     - NW.d and pSD.j from the highest NMOS diffusion and its gate, below; NW.c and pSD.c
       to the lowest PMOS diffusion, above
   * - NWell upper edge
     - y = 3.67 um, 0.31 um into the flipped row
     - NW.c; the flipped row's NWell overlaps it, so the two merge
   * - NWell at the sides
     - 0.24 um past each cell edge
     - NW.e, so that the tap's NWell tie is enclosed even in a cell drawn alone
   * - pSD upper edge
     - y = 3.39 um, 0.03 um into the flipped row
     - pSD.i, 0.30 um beyond the PMOS gates
   * - pSD along the VDD edge
     - from y = 3.08 um to the upper edge, across the whole width of every cell, the
       tap included
     - pSD.a, so that the pSD of two rows always meets along at least its least width

Taps
----

Logic cells carry no ties of their own. gd8_tap_1 is two sites wide and holds an NWell
tie (Activ in NWell, no pSD) under the VDD side and a substrate tie (Activ in pSD) under
the VSS side, each with one contact and a Metal1 strap to its rail. The substrate tie's
pSD keeps 0.155 um, half of pSD.b, from each side so that two taps may abut, and it grows
in height until it meets the pSD.k area. One site is too narrow, because a tie contact
needs 0.30 um of Activ and the Activ must keep half of Act.b from each edge.

The tap also carries the strip of pSD along the VDD edge that every other cell has, from
y = 3.08 um to 3.39 um across its whole width. Without it, a tap in one row that ends at
the x where a tap in the flipped row begins leaves the pSD of the two rows joined only by
the 0.06 um that both draw past the rail, a neck that fails pSD.a. With it, every cell
draws pSD over the same 0.31 um band at its full width, so the two rows of a pair share
an unbroken band from 3.08 um to 3.64 um whatever cells and flips meet there. We chose
this over stopping pSD at the row edge, which would lower the PMOS band by 0.03 um for
pSD.i and still leave the two rows' pSD touching only at a corner beside a tap.
``tests/cases/tap_corners.toml`` reaches the arrangement on purpose. Its library is wide
enough that signoff's abutment sample lays taps of two rows corner to corner, and
``make test`` runs it. The planted fault ``tests/faults/tap_without_band.patch`` takes
the band off the tap, and the case must then fail on pSD.a. So if a change to the cells
moves the sample away from that arrangement, the fault goes uncaught and sign-off fails.

To make room for the strip, the NWell tie sits lower than the PMOS band. Its Activ keeps
pSD.d1 (0.03 um) below the strip and runs from y = 2.75 um to 3.05 um, and its contact is
centred at y = 2.90 um, 0.04 um below track 7. The contact then keeps 0.10 um from the
strip, where Cnt.g1 asks for 0.09 um. The substrate tie stays on track 1, from
y = 0.27 um to 0.57 um.

Taps go at most 36 um apart in every row and staggered between rows, so that every
diffusion lies within 20 um of a tie of its well, as LU.a and LU.b ask. OpenROAD's
``tapcell -distance`` is half the pitch of inner rows, so the block uses 18 um.

gd8_inv_1
---------

The figure shows gd8_inv_1 as the generator draws it. ``python -m gd8.picture`` made it
from ``build/gds/gd8_inv_1.gds``, and ``make picture`` makes it again.

.. image:: gd8_inv_1.png
   :width: 60%
