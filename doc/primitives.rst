==========
Primitives
==========

Every primitive is a Python class in ``groundwork_agc.layout``. Its constructor
checks the parameters, ``netlist()`` renders the cell's template from
``templates/``, and ``build()`` writes the Magic Tcl, runs Magic in batch and
leaves ``build/mag/CELL.mag``, ``build/gds/CELL.gds`` and
``build/netlists/CELL.spice``. Nothing is written when a parameter is refused
or Magic fails. The cells that ``make`` builds are listed in
``src/groundwork_agc/cells.py``.

Guard rings
-----------

A ring is a closed loop of 5 V tap diffusion 0.41 um wide, with a row of
contacts along each side, li over the contacts, and a metal1 loop over the li
with mcons along each side. The n-tap ring sits in one n-well that covers the
ring and its opening, so a PMOS device placed inside shares that well. The
ring's net is labelled on its metal1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outer size (um)
     - Net
   * - ``ptap_ring_s``, ``_m``, ``_l``
     - 10 x 10, 30 x 20, 80 x 40
     - ``vss``
   * - ``ntap_ring_s``, ``_m``, ``_l``
     - 10 x 10, 30 x 20, 80 x 40
     - ``vdd``

A ring alone holds no device, and ``signoff`` refuses its LVS for that reason.
The ring is therefore judged by DRC on its own and by LVS inside every primitive
that uses it, and the item stays as a ``tool:`` row in ``signoff/pending``.

Differential pair
-----------------

The pair is built of two-finger units (source, drain, source) of
``sky130_fd_pr__nfet_g5v0d10v5``. The units of side A and side B are placed
ABBA along a row, and the two sides then own the same number of drain strips,
each between two of its own gates. A dummy gate at each end of each row shares
the outer source strip and has its gate tied to the ring on li, so it is a
device with drain and source both on ``s``. The large pair has two rows that
read ABBA, mirrored about shared drain buses.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``da``, ``db``
     - metal2
     - drains of side A and side B
   * - ``ga``, ``gb``
     - metal2
     - gates of side A and side B
   * - ``s``
     - metal2
     - common source
   * - ``vss``
     - metal1
     - p-tap ring and body

Each unit's two gates are joined by a poly bar below the row with one poly
contact under the drain strip. The gate buses of A and B lie between two source
buses, and every gate stub runs past both gate buses with a via on its own, so
both gates see the same wiring. A single row puts its drain buses between two
source buses in the same way, and every drain strip runs past both drain buses.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers a side
     - W (um)
     - L (um)
     - Rows
     - Area (um2)
   * - ``diff_pair_s``
     - 4
     - 2
     - 0.5
     - 1
     - 90.5
   * - ``diff_pair_m``
     - 8
     - 5
     - 0.5
     - 1
     - 195.3
   * - ``diff_pair_l``
     - 16
     - 5
     - 1
     - 2
     - 523.8

The areas are the ``CELL.area_um2`` figures of ``signoff run
signoff/primitives.toml`` in a clean clone under ``.ci/run`` on 2026-12-23.

Current mirror
--------------

The mirror is a wide-swing cascode. The reference current enters the drain of
the reference cascode (``iref``), and that node drives the gates of both mirror
devices. The cascode gates take ``vcasc`` from outside, so one bias serves every
mirror of a block. The mirror devices hold equal drain voltages, because both
cascodes run at one current density, and the output needs only about two
saturation voltages of headroom.

The mirror devices stand in one row of two-finger units, two on the reference
side (a) and two per unit of ratio on the output side (b), in a common-centroid
order (``abba`` for 1:1, ``babbab`` for 1:2) with a dummy at each end. Their
sources share strips on the rail. The cascodes stand in a second row in the
same order, with the diffusion broken wherever the source net changes, and a
dummy at each end on the outer source strip. The NMOS flavour sits in a p-tap
ring on ``vss`` and the PMOS flavour in an n-tap ring on ``vdd``, which is also
its source rail.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``iref``
     - metal2
     - reference input, the mirror gates
   * - ``out``
     - metal2
     - output
   * - ``vcasc``
     - metal2
     - cascode gates
   * - ``vss`` or ``vdd``
     - metal1
     - ring, sources and body

.. list-table::
   :header-rows: 1

   * - Cells
     - Finger W (um)
     - Mirror L (um)
     - Cascode L (um)
     - Area 1:1 and 1:2, NMOS (um2)
     - Area 1:1 and 1:2, PMOS (um2)
   * - ``current_mirror_{n,p}{1,2}_s``
     - 2
     - 1
     - 1
     - 227.2, 304.2
     - 234.9, 313.6
   * - ``current_mirror_{n,p}{1,2}_m``
     - 5
     - 1
     - 1
     - 339.2, 454.4
     - 348.3, 465.1
   * - ``current_mirror_{n,p}{1,2}_l``
     - 10
     - 2
     - 3
     - 1089.2, 1493.0
     - 1105.8, 1513.4

The large mirrors' cascodes are 3 um long rather than 2 um. In the kit's ss
models, a pfet_g5v0d10v5 with L from 1.5 to 2.5 um passes a large current to its
body at 3 V across it (8.2 % of the drain current at W=10 L=2, Vsg = 1.6 V,
against 0.04 % at L=3 and under 0.001 % at L=1, one device at ss in a scratch
run on 2026-12-23). With 2 um cascodes the large PMOS mirror read 8.8 % high at
3 V, and with 3 um cascodes it reads 0.12 %. The NMOS flavour takes the same
length so that the two stay alike.

The ``mirror_dc`` bench feeds each mirror 10 uA and sets ``vcasc`` 0.4 V beyond
a diode copy of the reference side (four fingers). The output is swept over 0.6
to 3.0 V from the rail, which covers a sink under a tail node near 0.6 V and a
source into an NMOS diode near 1 V. The copy error is the worst departure from
the ideal ratio over the sweep. The figures below come from ``signoff run
signoff/primitives.toml`` on the extracted netlists on 2026-12-23. The 1:2
mirrors read 2.0006 to 2.0045 times the reference at 1.8 V.

.. list-table::
   :header-rows: 1

   * - Size
     - Corner
     - n1
     - n2
     - p1
     - p2
   * - s
     - tt
     - 0.265
     - 0.265
     - 0.550
     - 0.550
   * - s
     - ss
     - 0.254
     - 0.254
     - 0.594
     - 0.594
   * - s
     - ff
     - 0.277
     - 0.277
     - 0.511
     - 0.511
   * - m
     - tt
     - 0.106
     - 0.106
     - 0.237
     - 0.237
   * - m
     - ss
     - 0.101
     - 0.101
     - 0.220
     - 0.220
   * - m
     - ff
     - 0.111
     - 0.111
     - 0.258
     - 0.258
   * - l
     - tt
     - 0.057
     - 0.057
     - 0.121
     - 0.121
   * - l
     - ss
     - 0.056
     - 0.056
     - 0.116
     - 0.116
   * - l
     - ff
     - 0.058
     - 0.058
     - 0.127
     - 0.127

The table gives ``copy_error_pct`` in percent against a limit of 1 %. A 1:2
mirror shows the same relative error as its 1:1 twin, because its output
devices run at the same current density.

Structure check
---------------

DRC and LVS do not notice a missing guard ring or a missing dummy, because LVS
treats taps as wires and matches a shorted dummy or none. The structure check
reads each GDS with KLayout, extracts its connectivity from diffusion to metal4,
and fails with the cell and the feature named when one of these holds:

.. list-table::
   :header-rows: 1

   * - Finding
     - Meaning
   * - guard ring missing or open
     - a tap shape forms no closed loop, or a cell with devices has no ring
   * - no closed metal1 loop, no contacts
     - the tap loop lacks its metal1 loop, its licons or its mcons
   * - lies outside its guard ring
     - a transistor, resistor body or MiM unit is not at least 0.3 um inside a
       ring's opening
   * - row of transistors lacks a dummy
     - the gate at an end of a row (gates that share one vertical span) is not
       on the ring's net
   * - row of resistors lacks a dummy
     - a resistor body at an end of a row does not have both ends on the ring's
       net
   * - MiM unit on the array's edge is no dummy
     - a unit on the outline of the array does not have both plates on the
       ring's net

You run it with ``make check-structure``, which checks every GDS under
``build/gds``; ``make check`` runs it after the tests. Three planted faults in
``tests/faults/`` show that the check and DRC catch what they should: a ring
generator that leaves out one side, a row generator that leaves out the right
dummy, and fingers drawn 0.01 um too close to their contacts. ``signoff run``
plants each in a copy of the project and fails unless it is caught.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Refused
     - Message names
   * - W or L off the 0.005 um grid
     - the cell, the parameter and the grid
   * - L under 0.5 um or W under 0.42 um
     - the cell and the minimum
   * - an odd finger count a side
     - the two-finger unit
   * - a unit count a side that ABBA cannot split evenly over the rows
     - the count and the rows
   * - a kit other than ``sky130A``, or a missing ``$PDK_ROOT``
     - the kit name
   * - a ring smaller than its contacts need
     - the ring's size
   * - a mirror ratio other than 1:1 to 1:4, or one that is no whole number
     - the ratio
   * - a MiM grid that is not square, has an odd side or is under 2 x 2
     - the grid and what the two sections need

Pair capacitance
----------------

The ``pair_caps`` bench measures each terminal's capacitance from the AC
current at 1 MHz with every other terminal held. The gates sit at 1.2 V. A gate
is measured with the drains at 0 V, so the whole channel counts, and a drain is
measured at 1.65 V in saturation. The mismatch is the difference of the two
sides over their mean. The figures below come from the extracted netlists in
``signoff run signoff/primitives.toml`` in a clean clone under ``.ci/run`` on
2026-12-23.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Gate A (fF)
     - Gate B (fF)
     - Gate mismatch (%)
     - Drain A (fF)
     - Drain B (fF)
     - Drain mismatch (%)
   * - ``diff_pair_s``
     - tt
     - 17.88
     - 17.81
     - 0.41
     - 7.23
     - 7.24
     - 0.24
   * - ``diff_pair_s``
     - ss
     - 17.65
     - 17.57
     - 0.41
     - 7.26
     - 7.28
     - 0.24
   * - ``diff_pair_s``
     - ff
     - 18.13
     - 18.06
     - 0.40
     - 7.18
     - 7.20
     - 0.24
   * - ``diff_pair_m``
     - tt
     - 76.88
     - 76.82
     - 0.07
     - 26.32
     - 26.36
     - 0.12
   * - ``diff_pair_m``
     - ss
     - 75.72
     - 75.67
     - 0.08
     - 26.47
     - 26.50
     - 0.12
   * - ``diff_pair_m``
     - ff
     - 78.12
     - 78.06
     - 0.07
     - 26.16
     - 26.19
     - 0.12
   * - ``diff_pair_l``
     - tt
     - 278.13
     - 278.27
     - 0.05
     - 46.18
     - 46.12
     - 0.13
   * - ``diff_pair_l``
     - ss
     - 275.73
     - 275.86
     - 0.05
     - 46.47
     - 46.41
     - 0.13
   * - ``diff_pair_l``
     - ff
     - 280.71
     - 280.85
     - 0.05
     - 45.86
     - 45.80
     - 0.13

The limits are 2 % for the gates and 5 % for the drains. The remaining gate
difference of the small pair is its coupling to ``vss`` (0.92 fF for gate A and
0.85 fF for gate B in the extracted netlist), because only the outer A units
stand next to the dummies.

By hand, the medium pair's gate in strong inversion is Cox W (L - 2 DLC) plus
both overlaps, 8 x (5.48 + 3.20) = 69.4 fF with TOXE, DLC, CGSO and CGSL of the
kit's W=5 L=0.5 bin. The template netlist simulates to 67.0 fF at tt
(``tests/test_pair_caps.py``, which holds the two within 20 %), and the
extracted cell to 76.9 fF, the rest being poly over field and wiring.

Resistor array
--------------

The array is a row of ``sky130_fd_pr__res_high_po`` segments of one standard
width, split into two sections A and B with the same number of segments. The
segments are placed ABBA, repeated along the row, so both sections share one
centroid. A dummy segment at each end of the row has both ends tied to the
ring's metal1, and its body sits on ``vss`` like every other segment, so it is a
shorted device that LVS drops. Each segment is an ``xhrpoly`` body between two
``xpc`` ends 2.16 um long, with li, mcons and metal1 over each end. The row sits
in a p-tap ring at least 0.48 um clear of the poly (poly.9).

Within each section the segments are joined in series or in parallel, chosen by
the ``join`` parameter (series by default). A series section runs from ``a1`` to
``a2`` turning at alternate ends, so both of its ports are at the bottom of the
row. A parallel section has ``a1`` at the bottom and ``a2`` at the top. The
joins are metal2 buses on the tracks nearest the segment ends, and the ports are
full-width metal2 buses outside them. Every segment end reaches its bus on a
metal1 stub with one via1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``a1``, ``a2``
     - metal2
     - ends of section A
   * - ``b1``, ``b2``
     - metal2
     - ends of section B
   * - ``vss``
     - metal1
     - p-tap ring, every segment's body and both dummies

The template lists one device per segment with the model of its width, such as
``sky130_fd_pr__res_high_po_1p41``, and L as Magic extracts it. Magic adds
0.16 um to the drawn body and gives no W for these fixed-width models, so the
template gives L alone. A 10 um body appears as ``L=10.16``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segments
     - W (um)
     - L drawn (um)
     - Join
     - Area (um2)
   * - ``resistor_array_s``
     - 4
     - 0.69
     - 5
     - series
     - 128.6
   * - ``resistor_array_m``
     - 8
     - 1.41
     - 10
     - series
     - 427.0
   * - ``resistor_array_l``
     - 12
     - 1.41
     - 20
     - series
     - 865.4
   * - ``resistor_array_pm``
     - 8
     - 1.41
     - 10
     - parallel
     - 385.8

The parallel medium array is signed off beside the three sizes, so that LVS
also judges the parallel joining.

The constructor refuses a width other than 0.35, 0.69, 1.41, 2.85 or 5.73 um, a
length off the 0.005 um grid or under 0.5 um (the kit's lmin for res_high_po),
a segment count that is odd, under 4 or no multiple of 4 (ABBA needs an even
count a section), a join other than ``series`` or ``parallel``, and a kit other
than ``sky130A``.

The ``res_dc`` bench drives 10 uA into ``a1`` and into ``b1`` of each size,
with ``a2``, ``b2`` and ``vss`` on ground, and prints each section's resistance
and ``ratio_error_pct``, the difference of R_A and R_B over their mean in percent. The figures below come
from the extracted netlists, with wire resistance, in ``signoff run
signoff/primitives.toml`` on 2026-12-23. The limit is 0.5 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - R_A (ohm)
     - R_B (ohm)
     - Ratio error (%)
   * - ``resistor_array_s``
     - tt
     - 6001.05
     - 6001.71
     - 0.0109
   * - ``resistor_array_s``
     - ss
     - 6705.64
     - 6706.29
     - 0.0098
   * - ``resistor_array_s``
     - ff
     - 5226.37
     - 5227.03
     - 0.0125
   * - ``resistor_array_m``
     - tt
     - 10578
     - 10578
     - 0.0005
   * - ``resistor_array_m``
     - ss
     - 11924.4
     - 11924.5
     - 0.0005
   * - ``resistor_array_m``
     - ff
     - 9121.27
     - 9121.32
     - 0.0006
   * - ``resistor_array_l``
     - tt
     - 29680.8
     - 29680.9
     - 0.0002
   * - ``resistor_array_l``
     - ss
     - 33492
     - 33492
     - 0.0002
   * - ``resistor_array_l``
     - ff
     - 25547.6
     - 25547.6
     - 0.0002
   * - ``resistor_array_pm``
     - tt
     - 663.09
     - 663.62
     - 0.080
   * - ``resistor_array_pm``
     - ss
     - 747.25
     - 747.78
     - 0.071
   * - ``resistor_array_pm``
     - ff
     - 572.05
     - 572.58
     - 0.093

The two sections differ only in their wiring, because every segment has the
same size. In the parallel array the wiring is a larger share of a much smaller
resistance, which is why its error is the largest.

By hand, a section of two 1.41 x 7.05 um segments is 10 squares at the kit's
325 ohm/sq, plus one head of 345.8 ohm um over W for each segment, 3741 ohm.
The template netlist simulates to 3877 ohm at tt
(``tests/test_resistor_array.py``, which holds the two within 10 %). The model
counts each body 0.407 um longer than drawn (the 0.16 um of the extracted L and
its own 0.247 um) and spreads each head over 0.156 um more than W.

MiM array
---------

The array is a square grid of ``sky130_fd_pr__cap_mim_m3_1`` units, each a
square ``mimcap`` on metal3 with a ``mimcapcontact`` band to its metal4 top
plate. The active units form sections A and B in a checkerboard, so both
sections hold the same number of units and share the centre of the grid as
their centroid. One ring of dummy units surrounds them. The active units sit on
one metal3 sheet, the common bottom plate ``b``. The dummies sit on a metal3
frame of their own, each top plate is tied to that frame through via3 on its
outer side, and the frame reaches the p-tap ring's metal1 at all four corners,
so every dummy has both plates on ``vss``. Every gap between units of the three
sizes is 1.6 um, because Magic's capm.11 check keeps another net's metal3
1.34 um from a mimcap and each plate reaches 0.2 um past its unit.

Each active row carries two metal5 straps, one over the upper half of the row
for A and one over the lower half for B, and each unit lands on its own
section's strap with one via4. The A straps run from a metal4 bus left of the
dummies across the whole row, and the B straps from a bus on the right. The
wiring of B is that of A turned half a turn about the centre of the array, so
both sections see the same bottom plate, dummies and ring. The bottom plate
leaves through the middle column gap on metal2, to a metal3 pad below the frame
and to another above it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``ta``, ``tb``
     - metal4
     - top plates of section A and section B
   * - ``b``
     - metal3
     - common bottom plate
   * - ``vss``
     - metal1
     - p-tap ring, and both plates of every dummy

The template lists one device per unit, top plate first, with W and L as Magic
extracts them. Magic's W and L of a mimcap that is not square need not follow
its sides, so the constructor takes one side length and every unit is square.

.. list-table::
   :header-rows: 1

   * - Cell
     - Active units
     - Unit (um)
     - Dummies
     - Area (um2)
   * - ``mim_array_s``
     - 2 x 2
     - 5 x 5
     - 12
     - 994.2
   * - ``mim_array_m``
     - 4 x 4
     - 5 x 5
     - 20
     - 2001.0
   * - ``mim_array_l``
     - 6 x 6
     - 8 x 8
     - 28
     - 6713.1

The constructor refuses a unit side off the 0.005 um grid or under 1 um
(capm.1), an active grid that is not square, has an odd side or is smaller than
2 x 2, and a kit other than ``sky130A``.

The ``mim_caps`` bench drives 1 MHz into ``ta`` and then into ``tb`` of each
size, with the other top plate, ``b`` and ``vss`` held at 0 V. It prints each
section's capacitance and ``ratio_error_pct``, the difference of C_A and C_B
over their mean in percent. The figures below come from the extracted netlists
in ``signoff run signoff/primitives.toml`` on 2026-12-23. The limit is 0.5 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - C_A (fF)
     - C_B (fF)
     - Ratio error (%)
   * - ``mim_array_s``
     - tt
     - 125.481
     - 125.481
     - 0
   * - ``mim_array_s``
     - ss
     - 142.086
     - 142.086
     - 0
   * - ``mim_array_s``
     - ff
     - 110.36
     - 110.36
     - 0
   * - ``mim_array_m``
     - tt
     - 495.132
     - 495.132
     - 0
   * - ``mim_array_m``
     - ss
     - 561.551
     - 561.551
     - 0
   * - ``mim_array_m``
     - ff
     - 434.647
     - 434.647
     - 0
   * - ``mim_array_l``
     - tt
     - 2673.86
     - 2673.86
     - 0
   * - ``mim_array_l``
     - ss
     - 3011.37
     - 3011.37
     - 0
   * - ``mim_array_l``
     - ff
     - 2361.5
     - 2361.5
     - 0

The ratio error is zero because the two sections are drawn alike and Magic's
extraction then finds the same wiring capacitance for each. It shows no
gradient or edge mismatch on the wafer, which the checkerboard and the dummies
are there to reduce. The wiring is a large part of each section in the small
array. Of its 125.5 fF at tt, 106.1 fF are the two units, and the extracted
netlist adds 5.9 fF to ``b``, 6.6 fF to ``vss`` and 6.9 fF to the other
section.

By hand, a 5 x 5 um unit is 2 fF/um2 times its area, 50 fF. The template's unit
simulates to 53.05 fF at tt (``tests/test_mim_array.py``, which holds the two
within 15 %), because the kit's model widens each side by 0.15 um.

Bench times
-----------

Each bench is timed once on one thread. The time is that of one corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlists
     - Time (s)
   * - ``pair_caps``
     - the three extracted pairs, tt
     - 7.6
   * - ``mirror_dc``
     - the twelve extracted mirrors, tt
     - 10.2
   * - ``res_dc``
     - the three extracted arrays, tt
     - 4.5
   * - ``mim_caps``
     - the three extracted MiM arrays, tt
     - 4.8

Most of that time is spent loading the kit's models.
