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
  row and down to the rail bus, since no ring is there to take them,
- the two buses of a differential pair (the drains and the gates of a pair,
  the two outputs of a dual source) have an empty track between them, so that
  their coupling does not load the signal path twice over.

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

A floorplan can name signal nets (``SIGNALS``). Their trunks lie lowest in
the band, above ``vss``, so that their tracks rise least, and each signal
track, trunk and pin has an empty slot on either side. The p half of a
differential pair (``outp`` beside ``outn``) stands on the far side of every
other net in its channel and among the pins, so the two halves never run side
by side.

.. list-table::
   :header-rows: 1

   * - Block
     - NMOS and passive columns, bottom to top
     - PMOS columns, bottom to top
   * - ``agc_bias``
     - ``xhead xmaster``, ``xhupper xhlower xhrp``, ``xupper xlower xrp``,
       ``xdivider``
     - ``xheadref xfeedvga``, ``xfeedpeak xfeedint``, ``xref xctrl``
   * - ``agc_vga_ctrl``
     - ``xrefn xtail``, ``xrefp xoffset``, ``xref xcopyn``,
       ``xcopyp xpair xrc``
     - ``xoutp xoutn``, ``xreff``
   * - ``agc_vga_stage``
     - ``xtaill xtail``, ``xamptail xinput xrs``, ``xsense``, ``xamp xload``
     - ``xfixed xtrim xtrimref``
   * - ``agc_vga_out``
     - ``xtail xload``, ``xrs xpair1 xpair2``, ``xsense``
     - none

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

Every port has a pin, a metal2 wire from its trunk up to the top edge of the
band, to the right of every track, or to the left of them for the ports that
the floorplan names in ``LEFT`` (the stages' and the output stage's inputs).
Every port is labelled in the block's top cell in the schematic's port order.
``vss`` and ``vdd`` are labelled once each, on the metal1 of their rings, or
on their pins where the block has no ring of that type (``vdd`` of
``agc_vga_out``), and every other port at the top of its pin.

Blocks of blocks
----------------

``agc_vga`` is drawn from drawn blocks (``Assembly`` in ``assembly.py``). Its
floorplan module lists the blocks from left to right, and each is placed as a
subcell, a copy of the drawn block without its labels named ``BLOCK_core``,
with its own rings. The bottoms line up, and one more band of trunks lies over
all of them. Every pin of a block rises on metal2 to the trunk of its net in
the band above. A port that reaches one block's left pin has its own pin in
the gap before that block, and any other port in the gap after the last block
that it reaches, so ``inp`` and ``inn`` stand left of the first stage and the
outputs right of the output stage. The order (``xbias``, ``xctrl``, ``x1``,
``x2``, ``x3``, ``xout``) puts each stage's outputs across one gap from the
next stage's inputs.

Area and wiring
---------------

The table comes from ``make block-area`` on ``signoff run
signoff/agc.toml`` on the tree that moves the detector's followers beside its
input pins and shortens the output stage's resistors (2026-12-25), and is kept in
``doc/block_area.csv``. The area is signoff's ``CELL.area_um2``, the
bounding box of the layout. The wiring capacitance is signoff's
``CELL.wiring_fF`` from Magic's extraction with parasitics "c". The
primitives' column adds up each primitive instance, at every depth, as it is
drawn alone with its own ring.

.. list-table::
   :header-rows: 1

   * - Block
     - Primitives
     - Primitives alone (um2)
     - Block (um)
     - Block (um2)
     - Block / primitives
     - Wiring (fF)
   * - ``agc_bias``
     - 15
     - 6,529
     - 180.7 x 82.4
     - 14,889
     - 2.28
     - 1,275
   * - ``agc_vga_ctrl``
     - 12
     - 6,559
     - 203.8 x 75.8
     - 15,446
     - 2.35
     - 1,401
   * - ``agc_vga_stage``
     - 11
     - 4,693
     - 172.8 x 82.3
     - 14,225
     - 3.03
     - 1,116
   * - ``agc_vga_out``
     - 6
     - 2,781
     - 111.5 x 63.9
     - 7,123
     - 2.56
     - 248
   * - ``agc_vga``
     - 66
     - 29,948
     - 1,036.5 x 111.2
     - 115,214
     - 3.85
     - 7,058
   * - ``agc_peak``
     - 26
     - 27,715
     - 601.2 x 103.2
     - 62,048
     - 2.24
     - 3,274
   * - ``agc_integrator``
     - 23
     - 22,913
     - 513.0 x 94.5
     - 48,484
     - 2.12
     - 2,878

The saved rings do not pay for the routing. A primitive's own ring is only
about 5 % of its area (the ringless cores of the first three blocks add up to
6,188, 6,175 and 4,569 um2 in their first floorplans). The cores cover less
than half of each block, and the channels, the tap strips between the cores,
the rings and the bands of trunks take the rest. The first floorplans, with
the PMOS ring above the band and unbalanced columns, gave 2.60, 2.73 and 2.88
times the primitives for the first three blocks, and the balanced columns of
the next 2.16 to 2.42 times, before the signal slots and the spaced pairs
added width. ``agc_vga`` adds its band of trunks and the gaps between its
blocks, and comes to 115,214 um2; with the detector (62,048 um2) and the
integrator (48,484 um2) the three blocks come to 225,746 um2 against the
80,800 um2 that the project row
``loop_area`` allows the whole loop, which stays open until ``agc`` is drawn.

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
a DC figure, which capacitance does not move. With the stage's floorplan of 80e8cfc
(signoff run of that tree) the extracted range is 14.058, 12.786, 15.304,
14.003 and 14.086 dB at tt, ss, ff, sf and fs, and the clamp is unchanged.

The VGA after extraction
------------------------

``vga_ac`` runs on the extracted ``agc_vga`` with the extracted ``agc_peak``
on its outputs, beside the specification's 0.5 pF, as the loop wires them. The
bandwidth in the table is therefore measured with the detector on the outputs.
The table gives each row on the schematic and after extraction (``signoff sim
signoff/agc.toml vga_ac --schematic`` and ``signoff run signoff/agc.toml``, on
the tree that shortens the output stage's resistors and moves the detector's
followers beside its input pins, 2026-12-25). Every row holds after extraction
at the five corners.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ``vga_bandwidth`` (at least 80 MHz)
     - 130.5 / 90.2
     - 125.7 / 88.3
     - 136.2 / 92.7
     - 130.9 / 90.9
     - 130.5 / 89.8
   * - ``gain_range`` (at least 24 dB)
     - 42.21 / 42.15
     - 38.39 / 38.33
     - 45.95 / 45.88
     - 42.05 / 41.99
     - 42.28 / 42.22
   * - ``db_linearity`` (at most 1.5 dB)
     - 0.35 / 0.36
     - 0.38 / 0.38
     - 0.37 / 0.37
     - 0.37 / 0.40
     - 0.34 / 0.34
   * - ``vga_span_low`` (at most -1 dB)
     - -9.70 / -9.73
     - -7.87 / -7.91
     - -11.62 / -11.64
     - -9.31 / -9.34
     - -10.14 / -10.17
   * - ``vga_span_high`` (at least 29 dB)
     - 32.51 / 32.42
     - 30.52 / 30.43
     - 34.33 / 34.24
     - 32.74 / 32.65
     - 32.14 / 32.05

The gain rows barely move after extraction, and the bandwidth falls by about
30 %. Two loads set it: the wiring on the stage outputs, and the load on
the VGA's outputs.

Each stage output (``o1p`` to ``o3n``) carries 79 to 91 fF of wiring after
extraction. Scratch runs of the bandwidth alone at ss on the extracted netlist
of 6af04bf (75.8 MHz there, without the detector) weighed the parts of that
tree, each with the others left as drawn:

.. list-table::
   :header-rows: 1

   * - Change in the extracted netlist of 6af04bf
     - Bandwidth at ss (MHz)
   * - none
     - 75.8
   * - the stage outputs' wiring removed
     - 93.8
   * - half of that wiring
     - 84.3
   * - only their coupling to vss removed
     - 80.8
   * - only the coupling between the two halves of each output removed
     - 79.7
   * - the fixed loads' cascodes at half width (W=5)
     - 78.5
   * - the output stage's loads 0.89 times as long
     - 79.5 (0.8 times: 82.8)
   * - the output load halved to 0.25 pF, not a design change
     - 90.6
   * - both the narrow cascodes and the loads 0.89 times as long
     - 82.6

Each stage's fixed loads (``current_source_p4d_v``) and the reference of their
line (``current_source_p2_v``) therefore take cascodes 5 um wide under mirror
devices of 10 um, which takes drain junction and overlap capacitance off the
stage outputs.

In the loop each VGA output also drives one follower of the detector
(``diff_pair_follow``, 40 um2 of gate, whose source the hold capacitor holds
still at the carrier) and the detector's input wiring. On the extracted
netlists of the tree of the first table, the VGA gives 94.42 MHz at tt and 93.21 MHz at ss with only the
0.5 pF on each output, and 90.25 and 88.30 MHz with the detector as well; at tt
the detector weighs a little more than 0.1 pF on each output (90.58 MHz with
0.1 pF in its place). Two things keep that load small and the pole high:

- the detector's followers stand beside its input pins, so that each input
  carries about 20 fF of wiring in the block (*Peak detector*, section Layout);
- the output stage's load is short, about 1.2 kOhm, with a short degeneration
  to keep its gain (*VGA*, section Output stage).

The route from the VGA's outputs to the detector's inputs in the loop's layout
is not drawn yet. The design leaves room for 50 fF on each output: with 50 fF
more on each, the extracted VGA and detector give 86.14 MHz at ss and
88.36 MHz at tt. The row holds up to about 0.2 pF a side, where it gives
80.02 MHz at ss. These are scratch runs of the deck's bandwidth part with the project's
runner on the netlists that ``signoff sim signoff/agc.toml vga_ac`` extracted
from the same tree (2026-12-25).

The wiring of a stage output splits into the primitives' own and the
block's. The primitives on ``outp`` of one stage (the input pair's drain,
the load pair's drain and gate, the fixed and trim sources' outputs and the
sense resistor) carry 31.0 fF of wiring when each is drawn alone (``signoff
run signoff/primitives.toml``, 2026-12-25). The stage drawn alone gives
``outp`` 63.3 fF in ``signoff run signoff/agc.toml``, which leaves 32.3 fF for
the block's routes. As a hand check, the routes that ``Router`` painted for
``outp`` hold 212 um of metal2 and 162 um of metal3, 0.3 and 0.34 um wide. The
kit's Magic extraction rules give 17.5 aF/um2 and 37.76 aF/um of edge for
metal2 over the substrate, and 12.37 aF/um2 and 40.99 aF/um for metal3, which
makes 32.3 fF, the figure that Magic extracted to the first decimal. The
stage's input ``inp`` adds 10.5 fF by the same count.

A stage is about 170 um wide, and the signal path of one stage output spans
it: the output net runs from one stage's input pair to the next stage's input
pair. Scratch floorplans of the stage with the output-side cores at the tops of
their columns, or with the tails stacked elsewhere, cut the routes' share by 1
to 3 fF only (the routes' hand count for each floorplan, without Magic,
2026-12-25), so the floorplan is unchanged.

Resistance of the wiring
------------------------

With parasitics "rc" on ``agc_vga`` (a scratch copy of ``signoff/agc.toml``,
``signoff sim ... vga_ac --corner tt`` on the tree of 80e8cfc, 2026-12-25),
the bandwidth at tt is 94.7 MHz against 78.7 MHz with "c". The whole operating
point moves with it, though: the gain range falls from 42.1 to 31.3 dB, the
highest gain from 33.4 to 26.7 dB, below ``vga_span_high``, and the supply
current rises from 1.91 to 2.19 mA. The extracted netlist splits ``vss`` and
``vdd`` into pieces joined by resistors of up to 9.7e14 Ohm (3,887 of its
72,999 resistors lie above 1 GOhm, nearly all on the rails), so the devices'
bodies hang off their rails. The one corner took about 27 minutes against
about 20 s with "c". On the tree that narrows the fixed loads' cascodes the
same copy gave a netlist with 4,037 of its 75,683 resistors above 1 GOhm, and
its ``vga_ac`` at tt did not finish within signoff's 30 minutes. The deck's
bandwidth part alone, run with the project's runner on that netlist, gives
104.2 MHz with a gain of 26.0 dB at 1 MHz, against 86.2 MHz and 32.7 dB with
"c" (2026-12-25). The VGA therefore stays on "c", and the open list carries the
extraction as a fault of the tool (``miss:vga_rc_extraction``).

A hand count stands in for it. The routes that ``Router`` painted for
``outp`` of ``agc_vga_out`` run at most 34.0 um of metal2 (0.3 um wide,
125 mOhm per square) and 108.5 um of metal3 (0.34 um wide, 47 mOhm per
square) from a load to the pin, which with the pin and two via2 comes to about
40 Ohm. With the specification's 0.5 pF that is a pole near 8 GHz. A stage
output runs at most 65.8 um of metal2 and 113.6 um of metal3, about 52 Ohm
with its vias, and carries about 90 fF, a pole near 34 GHz. Against an
80 MHz bandwidth the wiring's resistance moves the response by far less than
the 2 % at which the plan would sign the VGA off with "rc".

Pictures
--------

``make block-pictures`` draws each block from ``build/gds`` in the kit's
layer colours. The pictures below were drawn from the build of the tree that
moves the detector's followers beside its input pins and shortens the output
stage's resistors (2026-12-25).

.. image:: agc_bias.png
   :alt: agc_bias layout

.. image:: agc_vga_ctrl.png
   :alt: agc_vga_ctrl layout

.. image:: agc_vga_stage.png
   :alt: agc_vga_stage layout

.. image:: agc_vga_out.png
   :alt: agc_vga_out layout

.. image:: agc_vga.png
   :alt: agc_vga layout

.. image:: agc_peak.png
   :alt: agc_peak layout

.. image:: agc_integrator.png
   :alt: agc_integrator layout
