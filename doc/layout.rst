Layout of the device cells
==========================

AZ1 is drawn from one cell for each device group, so that each cell is clean
in DRC and LVS on its own before the top cell places and routes them.
``arnsize views design/az1/az1.sizes.yaml`` writes a Magic 8.3 script and an
xschem schematic for each cell, and ``make az1`` (or ``make cells``) builds
its GDS, its LEF abstract and its LVS netlist under ``build/az1/``, one Magic
process a cell, spread over the cores. Sign-off checks every cell against the
kit's full DRC deck and in LVS with pins and device sizes, extracts it and
reads its LEF. AZ1's top cell is not drawn yet.

Drawing rules
-------------

Every finger is its own nf = 1 device of the kit's generator
(``magic::gencell``, no guard ring, gate contact on top), which is how the
schematic draws it and how the gm/ID tables were swept. The script places the
fingers in rows and routes each row the same way:

* the sources and drains run down on metal1 to one metal2 bus for each net
  below the row, and the gates run up to one metal2 bus for each gate net
  above it;
* a net with more than one bus gets a metal1 riser at the cell's left side,
  which joins its buses;
* nfets keep 0.3 um between fingers, because the generator's diffusion fills
  the finger's width, and pfets abut, so that their wells merge.

Each cell draws its own taps, so that it passes LVS with its body on its
labelled rail (the design review's finding 30). A cell with nfets has a p-tap
ring around it, tied to vss, with a contacted p-tap strip below each further
row of nfets, so that every nfet lies within the kit's 15 um of a p-tap. The
pfets of a cell share one n-well with an n-tap ring inside it, tied to the
well's net, and with an n-tap strip below each further row. The rail buses
drop onto their rings, and the ports are labelled on metal.

A dummy is a finger of the same model and size as its neighbour whose gate,
source and drain are tied to the rail of its well or substrate (vss for
nfets, vdd for the pfets of these cells, tail for the input pair). The
schematic lists every dummy as a device on that rail.

The cells
---------

The sizes come from the LEFs that ``make cells`` wrote on 2026-12-23 from the
committed sizes, and the device counts from the schematics, dummies included.
Sign-off's LVS of the same run matched every cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Size, um
     - Area, um2
     - Dummies
   * - az1_input_pair
     - 32 fingers of pfet_01v8_lvt 10/6 um and 4 dummies
     - 136.22 by 34.7
     - 4726.8
     - ABBA in each of 2 rows, rows mirrored, one dummy at each end of every
       row, all on tail
   * - az1_tail
     - 17 fingers of pfet_01v8 4/2 um and 2 dummies
     - 59.68 by 10.72
     - 639.8
     - one dummy at each end of the row, drawn as a tail finger
   * - az1_sinks
     - 20 sink fingers of nfet_01v8 4/6 um, 20 degeneration fingers of
       nfet_01v8 1/12 um and 8 dummies
     - 125.54 by 46.645
     - 5855.8
     - one dummy at each end of every row, drawn as the sink or degeneration
       finger beside it
   * - az1_cascodes
     - 4 NMOS fingers of nfet_01v8 4/4 um, 6 PMOS fingers of pfet_01v8 4/4 um
       and 4 dummies
     - 46.62 by 26.245
     - 1223.5
     - one dummy at each end of the NMOS row and of the PMOS row, drawn as a
       cascode finger
   * - az1_mirror
     - 6 fingers of pfet_01v8 4/2 um and 2 dummies
     - 27.34 by 11.42
     - 312.2
     - one dummy at each end of the row, drawn as a mirror finger
   * - az1_bias
     - 12 devices of the reference leg and the three bias legs
     - 49.28 by 50.525
     - 2489.9
     - none, since each leg holds one device of each role

The six cells cover 15248 um2 together. The stretch row of the specification
allows 20000 um2 for the whole block, as its layout bounding box, so about
4750 um2 are left for the placement gaps, the routing between the cells and
the block's p-tap ring. The row is judged only once the top cell is drawn.

The input pair
~~~~~~~~~~~~~~

The pair is a common-centroid array: each row reads ABBA from the left, cut
to the number of fingers, and the upper row is the lower one mirrored. Both
devices sit in one n-well tied to their common source (tail), inside a closed
n-tap guard ring and a p-tap ring tied to vss.

.. image:: layout/az1_input_pair.png

The tail
~~~~~~~~

The tail's fingers stand in one row inside the n-well on vdd.

.. image:: layout/az1_tail.png

The folding sinks
~~~~~~~~~~~~~~~~~

A sink finger and its degeneration finger form one unit, so that each
degeneration finger stands beside its own sink. The units of the two sides
are interdigitated ABBA from the first slot of the lowest row, and the upper
half of the rows repeats the lower half turned by 180 degrees, units included.
With an even number of units a side, the two sides then share their centroid
in both directions. The row count is the smallest even divisor of the unit
count that keeps a row, with its two dummies, within the input pair's width
(4 rows of 5 units for the committed sizes). Where no even row count does,
the tool takes the most rows and draws the sinks wider than the pair without
a warning. tests/test_cells.py keeps that case as a strict expected failure,
a listed miss, for a pair of 2 fingers of 0.5 um.

.. image:: layout/az1_sinks.png

The cascodes
~~~~~~~~~~~~

The NMOS cascodes form the lower row and the PMOS cascodes the upper row, in
its own n-well on vdd. Each pair is interdigitated in the same way as the
sinks, within its one row.

.. image:: layout/az1_cascodes.png

The mirror load
~~~~~~~~~~~~~~~

The two sides of the mirror are interdigitated in one row inside the n-well
on vdd.

.. image:: layout/az1_mirror.png

The bias legs
~~~~~~~~~~~~~

Each leg, from its pfet at vdd down to its degeneration finger at vss, forms
one row: the reference leg, then the pbias, pcas and ncas legs from the
bottom. The pfets of all legs stand in one n-well at the left, and the nfets
to its right.

.. image:: layout/az1_bias.png

Layout rule check
-----------------

The project's own check, ``arnsize layout-check GDS --cell CELL``, reads the
GDS with klayout.db and covers what sign-off does not. For the input pair it
fails when the guard ring is missing, not closed or shared: the ring must be
n-tap (tap with nsdm) inside the pair's n-well, closed around every gate of
the pair and around no gate outside that well, so the block's p-tap ring
cannot stand in for it (the design review's finding 29). For the pair, the
tail, the sinks, the cascodes and the mirror it groups the gates into rows
and fails when a row lacks its dummy at either end. A finger counts as a
dummy when its gate, both diffusions and a tap of its own body (a p-tap for
an nfet, an n-tap of its own n-well for a pfet) are on one net. The check
reads no labels, so it cannot tell which rail that net is, and it looks only
at the row ends. The bias cell has no dummies and no rules, and the check
stops on it with exit code 2. ``make layout-check`` runs it on each of the
five cells, and ``make test`` runs that stage after the cells are built.

Pictures
--------

The pictures above are rendered from the GDS with KLayout's Python module and
the kit's layer colours by ``make pictures``, which runs
``arnsize picture build/az1/CELL.gds --cell CELL --out doc/layout/CELL.png``
for each cell. Each PNG names its generator and its GDS in a text chunk. You
renew them after ``make az1`` whenever the sizes change.
