============
Block layout
============

A block is drawn from its schematic. ``src/groundwork_agc/layout/blocks/``
holds one floorplan module for each drawn block, which lists the block's
primitive instances in columns, and ``BlockLayout`` in ``base.py`` places and
wires them. The instance names, their cells and their nets come from the
block's rendered subcircuit, so a layout cannot drift from the schematic that
signoff compares it with. ``make`` draws every block that has a floorplan
(``Block.build``) and writes ``build/mag/BLOCK.mag`` and
``build/gds/BLOCK.gds`` beside the block's netlist.

Cores
-----

Each primitive inside a block is placed as a subcell without its own guard
ring. ``draw(ring=False)`` gives this core, named ``CELL_core``, with the same
devices, dummies and straps as the primitive drawn alone. Three things differ
from the ringed primitive:

- the metal2 buses run 0.7 um apart instead of 0.5 um, so that every bus can
  take a via2 and a metal3 stub at its left end without two stubs coming
  closer than met3.2 allows,
- each bus reaches 0.7 um further left, past the strap columns, to leave room
  for that via,
- the dummy gates are carried on li to a metal1 column at each side of their
  row and down to the rail bus, since no ring is there to take them.

The cores are written once for each build folder, before the first block
that needs them, into ``build/mag`` and ``build/gds/core``. Their labels are
left out. Signoff flattens a block before it extracts it, and two cores'
labels of the same name would otherwise join nets that the schematic keeps
apart.

Floorplan
---------

The NMOS cores and the passives stand in columns from the left of the block,
and the PMOS cores in columns to their right, all from the bottom edge. Each
column keeps a channel on its left with one vertical metal2 track for every
net of its cores, 0.7 um apart. Above both groups lies a band of horizontal
metal3 trunks, one for each rail, each port and each net that reaches two
channels or more, with ``vss`` lowest and ``vdd`` highest. A net that stays in
one channel is joined by its track alone. The floorplans stack the cores so
that the columns come out about equally high.

.. list-table::
   :header-rows: 1

   * - Block
     - NMOS and passive columns, bottom to top
     - PMOS columns, bottom to top
   * - ``agc_bias``
     - ``xhead xhupper xhlower``, ``xhrp xupper``, ``xmaster xlower xrp``,
       ``xdivider``
     - ``xheadref xfeedvga``, ``xfeedpeak xfeedint``, ``xref xctrl``
   * - ``agc_vga_ctrl``
     - ``xtail xpair xrc``, ``xref xoffset``, ``xrefp xcopyp``,
       ``xrefn xcopyn``
     - ``xoutp xoutn``, ``xreff``
   * - ``agc_vga_stage``
     - ``xtail xinput xrs``, ``xtaill xload xamp``, ``xamptail``, ``xsense``
     - ``xfixed``, ``xtrim xtrimref``

A floorplan must name every instance of the schematic exactly once. One that
misses an instance, names one that the schematic does not hold or names one
twice is refused with the names.

Rings and taps
--------------

One p-tap ring surrounds every NMOS core and passive, and one n-tap ring in
its own n-well surrounds the PMOS cores, 1.5 um to the right of the p-tap
ring. The rings clear the cores by 0.8 um.
A core can be 50 um wide and 26 um high, so a ring alone leaves devices in
the middle of a column more than the 15 um from a tap that the latch-up
rules LU.2 and LU.3 allow. A straight tap strip, drawn like a side of a ring,
therefore lies 0.8 um above every core. Its metal1 reaches left across the
channel and meets the column's ``vss`` (or ``vdd``) track through a via1.
The cores of a column stand 2.01 um apart to make room for the strip.

The structure check (``make check-structure``) judges a block as it judges a
primitive. It fails when a PMOS does not lie in an n-tap ring in n-well or an
NMOS in a p-tap ring, when a tap other than a straight strip inside a ring is
no closed loop, when a row of devices or a MiM array lacks its dummies, and
when an edge of diff, tap, poly, li1, metal1 or n-well lies under capm. The
last is the kit's capm.10, which the DRC deck that signoff runs does not
contain (design review, finding 25). Devices more than 2.0 um apart form
separate rows, and each row needs its own end dummies.

Routing
-------

Every labelled bus of a core gets a via2 0.2 um in from its left end and a
metal3 stub 0.34 um wide to its net's track in the column's channel. Each
track runs from its lowest bus up to its trunk, where a via2 joins it, and
crosses the ring's top side on metal2. A trunk spans all the tracks of its
net. Each rail leaves the top side of its ring through a via1 near the ring's
right-hand corner and runs up to its trunk.

The wires are painted through ``Router`` in ``layout/route.py``, which knows
every shape that it painted or that was claimed for a net, and refuses a wire
or a via that would touch another net or come closer to it than the metal
rule allows, with both nets named.

.. list-table::
   :header-rows: 1

   * - Call
     - Draws
   * - ``straight(net, x1, y1, x2, y2)``
     - a vertical wire on metal2 or a horizontal one on metal3, half its
       width past each end
   * - ``l_route(net, start, end)``
     - two legs with a via stack at the corner
   * - ``u_route(net, start, end, through)``
     - three legs with a via stack at each corner
   * - ``via_stack(net, x, y, bottom, top, pads)``
     - square pads from ``bottom`` up to ``top`` with their vias; ``pads``
       narrows a pad, never below the size that encloses its via
   * - ``claim(net, layer, x1, y1, x2, y2)``
     - nothing; marks a shape drawn elsewhere, such as a core's bus

Ports
-----

Every port is labelled in the block's top cell in the schematic's port
order. ``vss`` and ``vdd`` are labelled once each, on the metal1 of their
rings, and every other port on metal3 at the left end of its trunk.

Area and wiring
---------------

The table comes from ``make block-area`` on ``signoff run
signoff/agc.toml`` of the tree of ef84349 (2026-12-25), and is kept in
``doc/block_area.csv``. The area is signoff's ``CELL.area_um2``, the
bounding box of the layout. The wiring capacitance is signoff's
``CELL.wiring_fF`` from Magic's extraction with parasitics "c". The
primitives' column adds up each instance's primitive as it is drawn alone,
with its own ring.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Primitives alone (um2)
     - Block (um)
     - Block (um2)
     - Block / primitives
     - Wiring (fF)
   * - ``agc_bias``
     - 15
     - 6,529
     - 173.1 x 81.4
     - 14,092
     - 2.16
     - 1,190
   * - ``agc_vga_ctrl``
     - 12
     - 6,602
     - 194.7 x 73.4
     - 14,300
     - 2.17
     - 1,290
   * - ``agc_vga_stage``
     - 11
     - 4,811
     - 152.1 x 76.4
     - 11,625
     - 2.42
     - 1,025

The saved rings do not pay for the routing. A primitive's own ring is only
about 5 % of its area, because the ringless cores add up to 6,188, 6,175
and 4,569 um2 for the three blocks. The cores cover 0.39 to 0.44 of each
block, and the channels, the tap strips between the cores, the two rings and
the band of trunks take the rest. An earlier floorplan with the PMOS ring
above the band and unbalanced columns gave 17,007, 17,998 and 13,849 um2
(2.60, 2.73 and 2.88 times the primitives). At 2.2 to 2.4 times, the whole
loop would take about 175,000 to 195,000 um2 against the 80,800 um2 of the
project row ``loop_area``, which stays open until ``agc`` is drawn.

After extraction
----------------

The ``vga_stage`` bench holds ``agc_bias``, ``agc_vga_ctrl`` and three
``agc_vga_stage``, so signoff runs it on their extracted netlists. The
extracted figures come from ``signoff run signoff/agc.toml`` on the tree of
ef84349, the schematic figures from ``signoff sim signoff/agc.toml vga_stage
--schematic`` on a tree of the same day with the same block netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vga_stage_range``, schematic (dB)
     - ``vga_stage_range``, extracted (dB)
     - ``vga_stage_clamp``, both
   * - tt
     - 14.079
     - 14.050
     - 0.686
   * - ss
     - 12.805
     - 12.778
     - 0.686
   * - ff
     - 15.326
     - 15.295
     - 0.686
   * - sf
     - 14.023
     - 13.995
     - 0.685
   * - fs
     - 14.107
     - 14.078
     - 0.687

The range must be at least 10.3 dB and the clamp at most 0.75. The wiring
capacitance lowers the range by about 0.03 dB at every corner. The clamp is
a DC figure, which capacitance does not move.

Pictures
--------

``make block-pictures`` draws each block from ``build/gds`` in the kit's
layer colours. The pictures below were drawn from the build of ef84349.

.. image:: agc_bias.png
   :alt: agc_bias layout

.. image:: agc_vga_ctrl.png
   :alt: agc_vga_ctrl layout

.. image:: agc_vga_stage.png
   :alt: agc_vga_stage layout
