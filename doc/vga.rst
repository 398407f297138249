===
VGA
===

The variable-gain amplifier is a chain of degenerated gm-ratio stages whose gain
is set by two tail lines from one control generator. A stage's gain is the ratio
of its input pair's degenerated transconductance to the transconductance of a
diode-connected load pair. The input pair runs on I0(1+x) and the load pair on
I0(1-x), so a stage follows sqrt((1+x)/(1-x)) in strong inversion and three
stages approximate an exponential in x. The two tails of a stage add up to 2 I0
at every x, and no current in the stage is formed as a difference. The control
generator makes x nearly linear in Vctrl over 1.2 to 2.1 V, and holds abs(x)
under 0.75 with Vctrl at either rail.

The VGA (``agc_vga``) holds the bias block, the control generator, three stages
and a fixed-gain output stage. Every block of the VGA is drawn (*Block
layout*), and its benches run on the extracted netlists. Every device is an instance of a primitive, and
no block holds a source or another ideal element.

The gain follows the law G = alpha exp(Vctrl / VT) over its central 20 dB, with
VT of about 0.2 V. Vctrl runs from 1.2 to 2.1 V, and the gain rises with it.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``inp``, ``inn``
     - input, at 1.65 V common mode
   * - ``outp``, ``outn``
     - output, about 0.55 V below vdd, for 0.5 pF on each side
   * - ``outcm``
     - the outputs' common mode, through 82 kOhm from each side, for the detector
   * - ``vctrl``
     - control voltage, 1.2 to 2.1 V
   * - ``iref``
     - 10 uA reference current into the block, the loop's only one
   * - ``ibd``
     - 30 uA sourced to the detector's ``ib``
   * - ``ibi``
     - 40 uA sourced to the integrator's ``ib``
   * - ``vdd``, ``vss``
     - supply

Bias
----

``agc_bias`` takes the loop's one reference current, 10 uA at ``iref``, and
gives every bias of the VGA together with the detector's and the integrator's
bias currents.

The reference first drops down a string of two ``resistor_array_m`` (four
sections of about 10.5 kOhm in series) into the reference side of the head, a
1:4 NMOS mirror whose cascode bias is ``iref`` itself. The head's 40 uA output
pulls a PMOS line through a third ``resistor_array_m``, which gives that line
its own cascode bias. The line has one reference, ``current_source_p4_w`` with
its output on its gate (four units of W=10 L=1), so each unit carries 10 uA, and
output-only sources of the same finger give each branch its current:

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Branch
     - Current
     - Feeds
   * - ``current_source_p1_w``
     - 10 uA
     - the VGA's own reference at ``vcascn``
   * - ``current_source_p3_w``
     - 30 uA
     - ``ibd``, the detector's ``ib``
   * - ``current_source_p4_w``
     - 40 uA
     - ``ibi``, the integrator's ``ib``

The shares are set by the count of equal units, so no block's current depends
on what another block's line carries, and a branch added later must come with
units of its own in the reference and a head current raised to match. With
each output held at its level in the loop, the detector's and the integrator's
branches and the control generator's feed carry 90.08 to 90.13 uA together at
the five corners, against 30 + 40 + 20 = 90 uA by the counts (an operating
point of ``agc_bias`` alone with the project's runner, on the tree of 5439225,
2026-12-24).

The VGA's branch drops down a second string of the same kind into the
reference side of the master, another 1:4 mirror, and the top of that string,
``vcascn``, is the NMOS cascode bias of the stages, about 1.28 V at tt. Two taps
of the string give lower cascode biases for mirrors whose outputs sit low:
``vcasc_load``, three sections above the diode, for the stages' load tails and
their copies on ``vtn``, and ``vcasc_ctrl``, two sections above it, for the
control generator's tails and offsets. Each tap sits a fixed number of sections
above the master's own diode, so it follows the process as the diode does. The
master's 40 uA output pulls the VGA's PMOS line through ``resistor_array_m``
(sections in series, 21 kOhm), which puts ``vcascp`` about 0.84 V below the
line. That line's one reference is another ``current_source_p4_w``, and a
``current_source_p2_w`` on it gives the control generator 20 uA. The master's
gate line leaves the block as ``vgn``: each stage's common-mode amplifier takes
its 40 uA tail from it, at the density of the master's own reference side. A
``resistor_array_n`` divides the supply for ``vcm``, the mid-rail reference of
the common-mode loops and of Vctrl.

Each string's top carries its mirror's cascode bias, so no bias node depends
on another block to start, and the operating point has no state without
current. The head's string and PMOS line repeat the VGA's, so both carry the
same voltages at every corner.

The VGA's own benches (``vga_stage``, ``vga_ac`` and ``vga_offset``) end
``ibd`` and ``ibi`` at 1.38 and 1.86 V, their levels in the loop. Their supply
currents are therefore 120 uA above those of a VGA fed at its own reference:
70 uA go to the other two blocks, and 50 uA flow in the head's line and the
VGA's branch.

Control generator
-----------------

A split-source pair (``diff_pair_split``) compares Vctrl with ``vcm``. Its
sources are joined by ``resistor_array_s`` (sections in series, R_C of about
11.8 kOhm), and both sit on one two-output source (``current_source_n4d_w``,
I_C of about 21 uA each). Each drain also carries a fixed offset I_k from a
second two-output source (``current_source_n2d_c``), and a 1:4 PMOS mirror
copies each drain current out at ``itp`` and ``itn``. When Vctrl is far from
``vcm`` the pair is fully steered and x = I_C / (I_C + I_k), about 0.69. The
tails and offsets share one bias line with its one reference
(``current_source_n4_r``, 76.8 um, fed 20 uA), so the ratio I_k / I_C is set by
their widths alone.

The block also holds the one reference of each stage line. ``agc_vga`` joins
``itp`` to ``vtp`` and ``itn`` to ``vtn``, and the references
``current_source_n9_w`` (180 um) on ``vtp`` and ``current_source_n18_w``
(360 um) on ``vtn`` take the lines' currents at the cascode biases of the
sources they feed. Their widths keep the current density of the references that
the stages' mirrors used to bring onto the lines (175.2 and 350.4 um), within
2.7 %. Two copies, ``current_source_n2_c`` on ``vtp`` and
``current_source_n4_c`` on ``vtn``, feed ``vpf``, the line of the stages' fixed
PMOS loads, into its one reference ``current_source_p2_v``, whose cascodes are
5 um wide like those of the loads (section Stage). The tail sum does not move
with x, so one copy serves all three stages.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``vctrl``
     - control voltage, gain rises with it
   * - ``vcm``
     - mid-rail reference from ``agc_bias``
   * - ``itp``, ``itn``
     - the tail lines' currents, 4 (I_C + I_k)(1 + x) and 4 (I_C + I_k)(1 - x), about 123 uA each at x = 0
   * - ``vtp``, ``vtn``
     - the tail lines, each with its reference here
   * - ``vpf``
     - the line of the stages' fixed loads, with its reference here
   * - ``ibias``
     - 20 uA from ``agc_bias``
   * - ``vcasc_ctrl``, ``vcascn``, ``vcasc_load``, ``vcascp``
     - cascode biases from ``agc_bias``
   * - ``vdd``, ``vss``
     - supply

By hand, the pair steers i = gm dV / (2 + (gm + gmbs) R_C) and
x = i / (I_C + I_k). At 1.70 V and tt this gives 0.0845 from the simulated gm,
gmbs and R_C, and the lines give 0.0822 (``tests/test_vga_hand.py``).

Stage
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``inp``, ``inn``
     - input, at 1.65 V common mode
   * - ``outp``, ``outn``
     - output, held at ``vcm`` by the common-mode loop
   * - ``vtp``, ``vtn``, ``vpf``
     - tail lines and the fixed loads' line, from the control generator
   * - ``vgn``
     - the line of the common-mode amplifier's tail, from ``agc_bias``
   * - ``vcm``, ``vcascn``, ``vcasc_load``, ``vcascp``
     - references from ``agc_bias``
   * - ``vdd``, ``vss``
     - supply

The input pair is ``diff_pair_split`` (4 fingers of W=7.5 L=0.5 a side, 30 um),
with ``resistor_array_w`` between its sources (both sections in parallel,
R_S of about 750 Ohm) and one two-output source on ``vtp``
(``current_source_n4d_w``, 80 um an output) under its sources. The load pair is
``diff_pair_s`` (8 um a side) with its drains on its gates and one
``current_source_n16_w`` (320 um) on ``vtn`` under its common source, at the
lower cascode bias ``vcasc_load``. The input pair is 3.75 times wider than the
load pair, which makes up for the gain that degeneration takes (design review,
finding 14).

The outputs take one two-output PMOS source on ``vpf``
(``current_source_p4d_v``), whose line carries copies of both tail lines, so
this fixed part tracks the tail sum at every x and corner and gives about nine
tenths of it. Its cascodes are 5 um wide under mirror devices of 10 um. Their
drains sit on the outputs, and at the full width their overlap and junction
capacitance cost the extracted VGA about 2.7 MHz of bandwidth at ss (a scratch
run of ``vga_ac``'s bandwidth on the extracted netlist of 6af04bf with only
those devices narrowed, 75.8 to 78.5 MHz, 2026-12-25). The reference of
``vpf`` takes the same narrow cascodes, so that the loads' mirror devices see
the reference's Vds; with cascodes of 10 um in the reference, the loads copied
it 2.3 % low (a scratch operating point at tt). The rest comes from a two-output trim source
(``current_source_p2d_s``) on the stage's own line ``vpt``, which a
common-mode amplifier (``diff_pair_s`` on 40 uA) drives into the line's
reference (``current_source_p2_t``) from the midpoint of ``resistor_array_n``
between the outputs. It is the smallest pair of the library, and every row holds
with it; the loop's settling pays for it (*Loop*, section Transistor count).
Every other source of the stage takes a line from outside, so the stage brings
no reference onto ``vtp``, ``vtn``, ``vpf`` or ``vgn``. The section
Common-mode loop gives the loop's stability.

By hand, the stage gain at x = 0 is gm / (1 + (gm + gmbs) R_S / 2) / gm_L with
the simulated gm of the input and load pairs, 1.242 at tt. The simulation gives
1.120, because the sense resistors and the output conductances also load the
outputs (``tests/test_vga_hand.py``).

Gain law
--------

The ``vga_stage`` bench drives the control generator and three stages from the
bias block, so the tail lines carry the load of the VGA. Stage 1 is measured,
stage 2 loads it and stage 3 loads stage 2. An AC analysis at the 20 MHz carrier
runs at both rails and at every 10 mV of Vctrl from 1.2 to 2.1 V, and the
operating point kept with each one gives the line currents, the supply currents
and the common mode. x is taken from the currents of the two tail lines, read
between the control generator's copies and the lines' references, because every
tail copies its line in a fixed ratio. The post script ``groundwork_agc.measure.vga_stage``
prints the figures below. The line error is the largest departure from a
least-squares line through the points whose gain lies in the middle two thirds of
the range, as the VGA's row judges its central 20 dB of 31 dB.

The figures come from ``signoff run signoff/agc.toml`` on the tree of 5439225
(2026-12-24), on the schematic. After extraction the range falls by about
0.03 dB at every corner and the clamp does not move (*Block layout*, section
After extraction).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range (dB)
     - Line error (dB)
     - Gain at 1.2 V (dB)
     - Gain at 2.1 V (dB)
     - Gain at 0 V (dB)
     - Gain at 3.3 V (dB)
     - x at 1.2 and 2.1 V
     - Largest abs(x)
   * - tt
     - 14.08
     - 0.24
     - -6.40
     - 7.68
     - -7.69
     - 8.65
     - -0.625, 0.632
     - 0.686
   * - ss
     - 12.81
     - 0.19
     - -5.77
     - 7.03
     - -7.59
     - 8.43
     - -0.597, 0.605
     - 0.686
   * - ff
     - 15.33
     - 0.27
     - -7.00
     - 8.33
     - -7.79
     - 8.89
     - -0.651, 0.655
     - 0.686
   * - sf
     - 14.02
     - 0.24
     - -6.40
     - 7.62
     - -7.66
     - 8.56
     - -0.627, 0.632
     - 0.685
   * - fs
     - 14.11
     - 0.23
     - -6.38
     - 7.73
     - -7.72
     - 8.73
     - -0.624, 0.631
     - 0.687

The project's rows hold the range at 10.3 dB or more (a third of the 31 dB that
the architecture sizes R_S and R_C for) and the largest abs(x) under 0.75. The
output common mode stays within 14 mV of 1.65 V over 1.2 to 2.1 V at every
corner (6.4, 6.3, 7.3, 2.9 and 13.7 mV at tt, ss, ff, sf and fs, same run),
where it strayed by up to 74 mV before the shared lines. The cause of the
smaller error was not traced.

The VGA must span -1 dB or lower to +29 dB or higher with an output stage of
12 dB or less. Three stages at 2.1 V then ask the output stage for at least
5.8 dB at tt, 7.9 dB at ss, 3.6 dB at ff, 5.7 dB at sf and 5.8 dB at fs, and three
stages at 1.2 V allow it at most 16.1 dB (at ss). An output stage of 8 to 12 dB
meets both ends at every corner.

``doc/vga_stage_sweep.csv`` lists the gain and x every 50 mV at tt. You
regenerate it with ``make vga-table``. The project's runner behind it
(``groundwork_agc.measure.spice``) takes each corner's process, resistor and
capacitor choice from ``signoff/agc.limits.toml``, as signoff does, and refuses
a corner that the file does not name. At ss it gave a stage range of
12.7203 dB before the cascode biases below, the same as ``signoff run
signoff/agc.toml`` of 2026-12-24 on a clean clone of 91fec47, and it gives
12.7332 dB with them, the same as ``signoff sim signoff/agc.toml vga_stage
--schematic`` (``tests/test_vga_stage.py``).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - At Vctrl = 0 V (mA)
     - At Vctrl = 3.3 V (mA)
     - Budget (mA)
   * - stage, tt
     - 0.256
     - 0.256
     - 0.30
   * - control generator, tt
     - 0.356
     - 0.356
     - 0.40

The stage's current moves by under 1 uA from rail to rail at every corner, so
the supply current does not grow with gain (design review, finding 8). The
control generator's current is mostly the two tail lines, which carry a quarter
of every stage's tails, and since the shared lines it also carries the one
reference of ``vpf`` (about 50 uA), which each stage held for itself before.
The stage draws 0.2545 to 0.2575 mA and the control generator 0.3550 to
0.3568 mA at five corners (``signoff run signoff/agc.toml`` on the tree of
5439225, 2026-12-24). The architecture's budgets are 0.30 mA a stage and
0.40 mA for the control generator, which now holds the reference of ``vpf``, so
both blocks keep about 45 uA of margin. The control generator and three stages
together fell from 1.252 to 1.124 mA at tt.

Cascode headroom
----------------

Every mirror and cascode device of the VGA's mirrors and sources keeps a
Vds - Vdsat of 50 mV or more with Vctrl at 0 V, 1.2 V, 2.1 V and 3.3 V at five
corners. ``groundwork_agc.measure.headroom`` runs the operating points of the
``vga_stage`` circuit with the project's runner, reads Vds and Vdsat of every
device of the VGA's mirrors and sources (dummies left out, PMOS by magnitude)
and fails on the first device under 50 mV, naming it. ``tests/test_headroom.py``
runs it at five corners. The last column is from that test on the tree of
5439225 (2026-12-24), with 940 devices at each point; the two before it are from
the mirrors before the shared lines.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least Vds - Vdsat, one bias (mV)
     - Least, three biases (mV)
     - Least, shared lines (mV)
     - Device and Vctrl of the least, shared lines
   * - tt
     - 17.2
     - 108.0
     - 104.7
     - control generator tail, mirror, 0 V
   * - ss
     - -82.0
     - 63.6
     - 70.6
     - control generator tail, cascode, 0 V
   * - ff
     - 92.0
     - 88.1
     - 83.7
     - control generator tail, mirror, 0 V
   * - sf
     - 105.9
     - 109.0
     - 104.1
     - control generator tail, mirror, 0 V
   * - fs
     - -62.8
     - 66.2
     - 80.2
     - control generator tail, cascode, 0 V

With one ``vcascn`` for every NMOS mirror, the control generator's tail
cascodes left saturation at 0 V and 1.2 V of Vctrl at ss and fs (by 41 and
48 mV at 1.2 V), and the stage's load-tail cascode at fs. Vctrl at 0 V is the
worst point, because the pair's source on the Vctrl side then sits lowest. The
control generator's tails now take ``vcasc_ctrl``. A single load tail had too
narrow a window at fs for any one bias, because the tap moves with the resistor
corner, so each stage's load tail runs at half the density of the input tails,
on ``vcasc_load``, as does the reference of ``vtn``.

Common-mode loop
----------------

Each stage holds its outputs at ``vcm`` through a loop of its own. The sense
resistors give the outputs' mean at ``cms``, the amplifier steers its tail
between ``vdd`` and the trim reference, whose diode sets ``vpt``, and the trim
source copies ``vpt`` into both outputs. A ringing common mode would move the
next stage's tails, and the envelope would show it only as a slow residue, so
the project's row ``cm_phase_margin`` holds the loop's phase margin at 45 degrees
or more at the five corners.

The ``cm_loop`` bench drives ``agc_vga_ctrl`` and one stage from ``agc_bias``,
with a second stage as the load, and opens the loop between the amplifier's
output and the trim gates. Because ``vpt`` lies inside the stage, the bench is a
command (``groundwork_agc.measure.cm_loop``) that writes a copy of the stage,
``agc_vga_stage_open``, with the trim gates on a port of their own. In the
schematic the trim instance ``xtrim`` is moved. In the extracted netlist every
finger whose gate is on ``vpt`` and whose cascode leads to an output is moved
(eight of them), and the fingers of the trim reference, whose cascode leads
back to ``vpt``, stay. The wiring's capacitance on ``vpt`` stays with the
amplifier's side. A zero-volt source joins the two sides, so the loop is closed
for the operating point, and a current source sits on the trim side. Two AC runs
at each point, one with each source excited, give the loop gain by Tian's
method, T = (Tv Ti - 1) / (Tv + Ti + 2), where Tv = -v(vpt) / v(vpt_t) from the
first run and Ti is the ratio of the probe's current into the amplifier's side
to the current into the trim gates from the second. The margin is read where
abs(T) falls through one (the least where it does so more than once), at Vctrl
on both rails and at 1.2 and 2.1 V. A 20 mV step of the stage's ``vcm`` at each
rail then gives the overshoot of the output common mode, as a share of the
step.

The extracted figures come from ``signoff run signoff/agc.toml`` on the tree
of the commit that narrows the fixed loads' cascodes (2026-12-25), the
schematic ones from ``signoff sim signoff/agc.toml cm_loop --schematic`` on the
same tree. The margin is the least of the four points, the unity-gain frequency
the greatest, and the overshoot the greater of the two rails.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, extracted (deg)
     - Margin, schematic (deg)
     - Crossing, extracted (MHz)
     - Crossing, schematic (MHz)
     - Overshoot, extracted
   * - tt
     - 62.2
     - 58.5
     - 35.2
     - 79.3
     - 0.062
   * - ss
     - 63.4
     - 61.3
     - 31.8
     - 70.2
     - 0.060
   * - ff
     - 62.9
     - 59.8
     - 37.2
     - 82.6
     - 0.065
   * - sf
     - 60.5
     - 56.9
     - 37.0
     - 82.0
     - 0.061
   * - fs
     - 65.7
     - 64.8
     - 31.5
     - 69.9
     - 0.062

The least margin lies at 2.1 V of Vctrl at tt, ss, sf and fs and at 1.2 V at
ff, and the two rails stay within 2.4 degrees of it after extraction. The
crossing falls by a little more than half after extraction. The wiring on each
output (79 to 91 fF, *Block layout*, section The VGA after extraction) adds
about two thirds to the capacitance that the devices and the next stage put
there, and the rest of the fall was not traced. Extraction raises the margin
by 0.9 to 3.7 degrees. With the fixed loads' cascodes at the mirror's width
(the tree of 6af04bf) the margin was 61.8 to 66.2 degrees after extraction and
61.9 to 68.9 degrees on the schematic.

By hand, the crossing is (gm_A / 2) (gm_T / gm_R) / (2 pi C_out). Here gm_A is
the amplifier's side whose drain is ``vpt``, which takes half of a move of
``cms`` as current, gm_R is the trim reference's diode, gm_T is one output's
side of the trim source, and C_out is one output's capacitance with the loop
held open. ``tests/test_cm_loop.py`` reads them from an operating point and a
10 MHz AC run of ``tests/cases/cm_hand.sp`` on the schematic at tt, with Vctrl
on the high rail (gm_A 215.8 uS, gm_R 135.8 uS, gm_T 73.3 uS, C_out 109.9 fF),
which gives 84.4 MHz against the bench's 79.3 MHz (2026-12-25; 77.9 against
71.6 MHz with the fixed loads' cascodes at full width, where C_out was
119.6 fF). The estimate leaves out the
pole that the sense resistors form with the amplifier's gates, which lowers the
crossing. The test allows 30 %, so a factor of 2 fails.

You run the bench outside signoff on the schematic with
``.venv/bin/python -m groundwork_agc.measure.cm_loop FOLDER --run tt``. One run
at tt took 21 s on the schematic and 23 s after extraction (wall time in
``signoff sim`` with three runs side by side on 8 cores).

Output stage
------------

``agc_vga_out`` is two ``diff_pair_split`` instances in parallel (60 um a side
at L = 0.5 um). Each source reaches a common tail node through one section of
``resistor_array_d`` (segments 1 um long, about 78 Ohm extracted at tt), and
the tail node returns to vss through both sections of ``resistor_array_o`` in
parallel (about 1.0 kOhm). Each drain carries one section of
``resistor_array_q`` (about 1.2 kOhm, segments 9.5 um long against the tail's
16.5 um) to vdd. The stage gives about 9.5 dB at tt and ss (2.98 and 2.97
times, the VGA's gain at its outputs over that at stage 3's outputs, at
Vctrl = 2.1 V after extraction). Its tail current is set by the tail resistor,
so it moves with the resistor corner: the stage draws 0.587 mA at tt, inside
the architecture's 0.6 mA. ``resistor_array_n`` between the outputs gives
their common mode at ``outcm`` and loads each output by 82 kOhm.

The output pole sets the VGA's bandwidth at the highest gain. In the loop each
output carries the peak detector's followers as well as the specification's
0.5 pF, so the load is short for a high pole, and the degeneration is small,
so that the stage keeps its gain at the tail's current. The price is
linearity: with 100 mV of differential input (about 300 mV out) the stage's
gain lies 0.20 dB at tt and 0.24 dB at ss under its small-signal gain, against
0.08 dB with the 190 Ohm of degeneration and the longer load of the tree of
8154b49 (a DC sweep of the stage alone on its template netlist, with the
project's runner, 2026-12-25).

The outputs sit one load drop below vdd, about 2.93 V at tt, and not at
1.65 V. The detector's followers and replicas therefore take ``outcm`` as
their common mode.

By hand, the output pole is 1/(2 pi R_L (0.5 pF + C_node)), where R_L is read
from the load current and C_node from the pole of the bare stage. At tt this
gives R_L = 1240 Ohm, C_node = 17.6 fF and 248.0 MHz against 268.0 MHz
simulated, because the source capacitance bypasses part of the degeneration
near the pole; the bare stage's own pole lies at 7.3 GHz for the same reason.
The VGA's bandwidth of 139.3 MHz on the schematic, without the detector, lies
under both (``tests/test_vga_hand.py`` with its case ``vga_bw_hand.sp``, run
with the project's runner on the tree that shortens the output stage's
resistors, 2026-12-25).

The whole VGA
-------------

The ``vga_ac`` bench drives ``agc_vga`` with 1 V of differential AC at 1.65 V
common mode. Each output carries the specification's 0.5 pF and the peak
detector ``agc_peak``, fed from the VGA's ``ibd`` as the loop wires it, so the
VGA is judged on the load that it drives in the loop. The detector draws from a
supply of its own, so that the supply current is the VGA's. An AC analysis at 20 MHz runs at every
10 mV of Vctrl from 1.2 to 2.1 V. The post script
``groundwork_agc.measure.vga_ac`` takes the range and the lowest and highest
gain, and fits a least-squares line in dB against Vctrl to the points inside the
central 20 dB of the range. The largest departure from that line is
``lin_error_db``, and the same fit in ln G gives ``vt_v`` and ``alpha`` of
G = alpha exp(Vctrl / VT). At least 20 points must lie in that window, or the
post script fails. The deck also prints the -3 dB bandwidth at the Vctrl of the
highest gain, and the supply current at 1.2 and 2.1 V.

The figures below come from ``signoff run signoff/agc.toml`` on the tree that
moves the detector's followers beside its input pins and shortens the output
stage's resistors (2026-12-25), after extraction, with the detector on the
VGA's outputs. The limits are the specification's for the bandwidth, the range
and the linear-in-dB error, and the project's own for the span (-1 dB or lower,
+29 dB or higher).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth with the detector (MHz), at least 80
     - Range (dB), at least 24
     - Line error (dB), at most 1.5
     - Lowest gain (dB), at most -1
     - Highest gain (dB), at least 29
     - VT (V)
     - alpha
     - Points in the window
   * - tt
     - 90.25
     - 42.15
     - 0.36
     - -9.73
     - 32.42
     - 0.197
     - 9.55e-04
     - 44
   * - ss
     - 88.30
     - 38.33
     - 0.38
     - -7.91
     - 30.43
     - 0.221
     - 2.24e-03
     - 50
   * - ff
     - 92.68
     - 45.88
     - 0.37
     - -11.64
     - 34.24
     - 0.172
     - 2.96e-04
     - 39
   * - sf
     - 90.87
     - 41.99
     - 0.40
     - -9.34
     - 32.65
     - 0.197
     - 9.91e-04
     - 45
   * - fs
     - 89.81
     - 42.22
     - 0.34
     - -10.17
     - 32.05
     - 0.197
     - 9.02e-04
     - 44

The smallest margins are at ss: 8.3 MHz of bandwidth and 1.4 dB above the
span's top. *Block layout*, section The VGA after extraction, gives every row
on the schematic beside these figures, what the detector costs the bandwidth
and the room left for the route to it. The range at tt, 42.15 dB, is three
times the stage's 14.06 dB (same run) less 0.04 dB, so the output stage and the loading of
stage 3 leave the law alone. By hand from the points at 1.5 and 1.8 V of the
run of 2026-12-23, VT at tt was 0.2005 V against 0.1985 V fitted
(``tests/test_vga_ac.py``). The fitted VT lies under the 0.3 to 0.4 V that the
architecture expected, because three stages span 42 dB over 0.9 V.

.. image:: vga_gain.svg

``doc/vga_gain.svg`` and ``doc/vga_gain.csv`` hold the gain against Vctrl at the
five corners, here from the same run. You regenerate both from the last
``signoff run signoff/agc.toml`` with ``make vga-plot``.

The VGA draws 1.92 mA at tt at both ends of the control range, 1.82 mA at ss and
2.07 mA at ff, and moves by under 1.2 uA from 1.2 to 2.1 V at every corner
(``vga_ac`` in the same run, with ``ibi`` held at its level in the loop and the
detector on a supply of its own).

Offset
------

The ``vga_offset`` bench holds Vctrl at 2.1 V and moves the differential input
by secant steps until the output is under 10 uV. The input that nulls the
output, with its sign reversed, is ``offset_mv``. In the project's row it is
sampled 30 times with the kit's mismatch models at tt, and its sigma must be
1.5 mV or less (design review, finding 17).

The sigma was 5.02 mV, with the worst sample number 11 at -12.49 mV
(``signoff run signoff/agc.toml`` of 2026-12-23). With the cascode biases below
the same seeds draw other samples, and the sigma is 4.42 mV, with the worst
sample number 13 at +10.61 mV (``.ci/run`` on a clean clone of 6f6b942), and
4.82 mV after the loop took one reference current (``.ci/run`` on a clean clone
of 861d341). Since each stage's two input tails and its two fixed loads are one
two-output source each in common centroid, with no reference side between them,
the sigma is 3.64 mV, with the worst sample number 9 at -7.60 mV
(``signoff run signoff/agc.toml`` on the tree of 5439225, 2026-12-24), so the
row still misses. Scratch runs with mismatch in one primitive at a time (12
samples, Vctrl = 2.1 V, referred to the input through stage 1's gain, before the
shared lines) show where it comes from.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma at the input (mV)
   * - stage 1 input pair (``diff_pair_split``, 15 um2 a side)
     - 3.1
   * - stage 1 load pair (``diff_pair_s``, 4 um2 a side)
     - 1.8
   * - stage 1 PMOS loads (``current_mirror_p4_m``)
     - 1.7
   * - stage 1 tails (``current_mirror_n4_m``)
     - 0.5
   * - the load tail (``current_mirror_n4_w``)
     - 0

Stages 2 and 3 add about 1.8 mV by estimate, their own 4 mV divided by stage 1's
gain of 2.4. A first-stage input pair of 85 um2 removes only the first line, so
the row needs a first stage with about 1 mV of its own and a gain of about 4 at
the top.

Three first stages were tried in scratch runs of 2026-12-23 that are not kept in
the repository, each with its input pair, and then its load pair and PMOS loads,
repeated as parallel instances, on the same 12 seeds at tt.

.. list-table::
   :header-rows: 1

   * - Stage 1
     - Offset sigma, 12 samples (mV)
   * - as built
     - 5.69
   * - input and load pairs three times
     - 2.97
   * - input and load pairs six times
     - 2.26
   * - input pair, load pair and PMOS loads six times
     - 1.63

The last one also lowers the bandwidth at tt from 108 to 94 MHz and adds about
540 transistors, which slows every bench of the loop, and it still misses
1.5 mV. The three attempts are recorded in the row's ``out_of_reach`` list in
``signoff/agc.toml``, and the row stays listed with its figure.

The VGA has no offset loop. The row's 1.5 mV came from an early model of the
detectors, in which a VGA offset moved the mean of the hold nodes about fifteen
times more than the detector as built does. The built detector moves it by
0.86 mV for 125 mV of offset a side, about 0.12 dB of level (*Peak detector*,
section VGA offset). A loop that corrected the offset at one gain would leave
it wrong at another, because only stage 1's input pair sits ahead of any
correction (design review, finding 20). What the offset does to the loop is
judged by the loop's own rows in mismatch, ``settled_spread_mc`` and the level
rows of the ``envelope`` bench.

Planted fault
-------------

``tests/faults/shorted_degeneration.patch`` shorts the control generator's
R_C. x then follows the bare pair, and the law steepens from 44 to 150 dB/V at
tt. Only 13 or 14 points lie in the central 20 dB at every corner, and their
line error is 0.13 to 0.17 dB, under the clean VGA's 0.34 to 0.37 dB. The post
script refuses the window, which signoff reads as an error of the run rather
than as a failing row, so the fault entry catches nothing and stays listed. The
design is not changed to make the row flip.

Because the steeper law raises the loop gain, the same patch was run through
the ``step`` bench, and a second patch,
``tests/faults/shorted_stage_degeneration.patch``, which shorts R_S in every
stage, through ``vga_ac`` and ``step``. Each ran with ``signoff sim
signoff/agc.toml BENCH --schematic`` in a copy of 6f6b942 with the patch applied
(2026-12-24). Neither short flips a row of the specification or of the project,
so neither has a ``[[fault]]`` entry of its own.

.. list-table:: The step bench with a short and without (us)
   :header-rows: 1

   * - Corner
     - settle_us, clean, R_C, R_S
     - settle_strict_us, clean, R_C, R_S
     - settle_down_us, clean, R_C, R_S
     - startup_us, clean, R_C, R_S
   * - tt
     - 0.587, 0.494, 0.327
     - 0.764, 0.686, 0.478
     - 0.867, 0.387, 0.677
     - 0.975, 1.095, 0.869
   * - ss
     - 0.603, 0.493, 0.271
     - 0.848, 0.697, 0.466
     - 1.096, 0.427, 0.867
     - 1.042, 1.118, 0.875
   * - ff
     - 0.452, 0.492, 0.341
     - 0.566, 0.657, 0.449
     - 0.666, 0.344, 0.519
     - 0.894, 1.032, 0.819
   * - sf
     - 0.657, 0.539, 0.341
     - 0.830, 0.653, 0.498
     - 0.878, 0.316, 0.676
     - 1.104, 1.188, 0.996
   * - fs
     - 0.488, 0.449, 0.296
     - 0.662, 0.646, 0.438
     - 0.854, 0.400, 0.685
     - 0.879, 0.999, 0.771

Both shorts make the loop faster, not slower. The loop is overdamped, and after
a step up it is slowed by its slew, not by its small-signal gain. A steeper law
needs a smaller move of Vctrl for the same change of gain (1.706 to 1.593 V at
tt with R_C shorted, against 1.840 to 1.458 V), so the slew ends sooner, and
the higher loop gain shortens the small-signal tail after the step down.

.. list-table:: vga_ac with R_S shorted in every stage, against the clean VGA
   :header-rows: 1

   * - Corner
     - Range (dB)
     - Line error (dB)
     - Bandwidth (MHz)
     - Lowest gain (dB)
     - Highest gain (dB)
   * - tt
     - 48.20 (42.13)
     - 0.42 (0.35)
     - 105.6 (108.1)
     - -4.39 (-8.34)
     - 43.81 (33.78)
   * - ss
     - 44.51 (38.18)
     - 0.40 (0.37)
     - 100.4 (102.9)
     - -1.88 (-6.59)
     - 42.63 (31.59)
   * - ff
     - 51.61 (46.00)
     - 0.39 (0.36)
     - 111.7 (114.1)
     - -6.93 (-10.17)
     - 44.68 (35.83)
   * - sf
     - 48.08 (42.07)
     - 0.43 (0.36)
     - 105.8 (108.0)
     - -3.97 (-7.92)
     - 44.11 (34.15)
   * - fs
     - 48.25 (42.14)
     - 0.38 (0.34)
     - 105.7 (108.4)
     - -4.89 (-8.86)
     - 43.36 (33.28)

Without R_S each stage gains about 3.5 dB at the top and loses less at the
bottom, so the range grows by 6 dB and the lowest gain rises. The closest row
is ``vga_span_low`` at ss, -1.88 dB against its -1 dB. Both shorts stay listed
(``agc:faults:shorted_degeneration`` and
``miss:shorted_stage_degeneration_fault``), and the design is not changed to
make a row flip.

Sweep of R_C
------------

R_C sets how far x moves for a change of Vctrl, so it sets the slope of the
law. The sweep takes R_C from its built value down to the short of the planted
fault and runs the ``vga_ac`` and ``step`` benches at ss and ff on the
schematic. No binding row misses at any value. The law steepens from
VT = 0.223 V (38.9 dB/V) at ss and 0.173 V (50.1 dB/V) at ff to 0.060 V
(145 dB/V) and 0.056 V (156 dB/V) with the short. The line error falls from
0.37 to 0.19 dB, the range grows by about 10 dB at ss, the bandwidth at the
highest gain falls from 102.9 to 95.2 MHz at ss, and ``settle_us`` stays
between 0.44 and 0.59 us.

Each value is a copy of the tree in which only the ``rc`` role of
``agc_vga_ctrl`` changes. The first five values keep four segments of
W = 0.69 um in series and shorten them from 5 to 0.5 um. The contacts keep the
shortest of these at 3.7 kOhm (ss), so two more values join the two segments of
each section in parallel, at 2.5 and 0.5 um. The last value applies
``tests/faults/shorted_degeneration.patch``. R_C comes from
``benches/studies/rc_dc.sp``, whose 5 um chain gives the same 13.23 kOhm (ss)
and 10.27 kOhm (ff) as the built ``resistor_array_s``.

From 2 kOhm down, the 10 mV steps of ``vga_ac`` leave 13 to 19 points in the
central 20 dB, and the post script stops with "only N sweep points lie in the
central 20 dB, at least 20 are needed". signoff then reports every row of the
bench as not measured, the bandwidth included. For those values the law is
taken from ``benches/studies/vga_ac_fine.sp``, which differs from ``vga_ac``
only in its 2 mV step. At the built R_C and ss the two decks agree within
0.0002 V of VT. Note that ``vga_ac`` holds exactly 20 points at 0.5 um in
series at ff (97 dB/V), so the bench's own window limits the law it can judge
near 100 dB/V, well before any row of the specification does.

.. csv-table:: The sweep on the schematic (settling in us; "fine" marks the law of the 2 mV deck)
   :header: "R_C", "kOhm", "Corner", "VT (V)", "dB/V", "Bandwidth (MHz)", "Range (dB)", "Line error (dB)", "Lowest (dB)", "Highest (dB)", "settle_us", "settle_down_us", "settle_strict_us", "startup_us"

   "5 um, built", 13.23, ss, 0.2231, 38.9, 102.9, 38.15, 0.369, -6.57, 31.57, 0.587, 0.821, 0.752, 0.900
   "5 um, built", 10.27, ff, 0.1734, 50.1, 114.2, 45.95, 0.359, -10.14, 35.81, 0.441, 0.495, 0.510, 0.790
   "3.75 um", 10.59, ss, 0.1907, 45.6, 99.1, 43.10, 0.343, -9.30, 33.79, 0.569, 0.685, 0.691, 0.873
   "3.75 um", 8.23, ff, 0.1502, 57.8, 111.7, 48.28, 0.330, -11.48, 36.80, 0.442, 0.415, 0.492, 0.828
   "2.5 um", 7.96, ss, 0.1577, 55.1, 96.6, 46.39, 0.344, -11.18, 35.21, 0.555, 0.553, 0.632, 0.853
   "2.5 um", 6.20, ff, 0.1263, 68.8, 110.4, 49.43, 0.322, -12.15, 37.28, 0.447, 0.420, 0.570, 0.884
   "1.25 um", 5.32, ss, 0.1251, 69.4, 95.6, 47.72, 0.287, -11.96, 35.76, 0.505, 0.538, 0.651, 0.940
   "1.25 um", 4.16, ff, 0.1031, 84.2, 109.9, 49.89, 0.270, -12.42, 37.47, 0.456, 0.366, 0.571, 0.885
   "0.5 um", 3.73, ss, 0.1055, 82.3, 95.4, 48.01, 0.253, -12.14, 35.87, 0.484, 0.474, 0.633, 0.944
   "0.5 um", 2.93, ff, 0.0891, 97.4, 109.8, 50.01, 0.212, -12.49, 37.51, 0.464, 0.322, 0.627, 0.928
   "2.5 um, parallel", 1.99, ss, 0.0842 fine, 103.1, 95.3, 48.15, 0.203, -12.22, 35.93, 0.473, 0.397, 0.676, 0.939
   "2.5 um, parallel", 1.55, ff, 0.0735 fine, 118.3, 109.7, 50.08, 0.179, -12.54, 37.54, 0.529, 0.349, 0.653, 0.951
   "0.5 um, parallel", 0.93, ss, 0.0713 fine, 121.9, 95.2, 48.19, 0.170, -12.24, 35.95, 0.528, 0.432, 0.688, 1.019
   "0.5 um, parallel", 0.73, ff, 0.0642 fine, 135.4, 109.7, 50.11, 0.197, -12.55, 37.55, 0.539, 0.324, 0.659, 0.953
   "short", 0, ss, 0.0598 fine, 145.2, 95.2, 48.21, 0.192, -12.26, 35.96, 0.546, 0.399, 0.732, 1.085
   "short", 0, ff, 0.0558 fine, 155.7, 109.7, 50.12, 0.198, -12.56, 37.56, 0.543, 0.355, 0.732, 1.006

``startup_us`` passes 1 us at the short and at 0.5 um in parallel at ss, but
its row has no limit.

No row on ``vga_ac.vt_v`` is set, because no binding row fails anywhere between
the built law and the short (design review, finding 26). The fault entry
``shorted_degeneration`` therefore stays listed as out of reach, with three
recorded attempts (``db_linearity`` through ``vga_ac``, the ``step`` bench, and
the R_S short of every stage) and this sweep as its analysis.

You run the sweep with ``make rc-sweep``, outside CI (about an hour on three
threads). It copies the tree once per value into ``build/rc_sweep``, changes
R_C, builds the block netlists with ``make blocks`` and runs these commands in
each copy, and the same at ff::

    signoff sim signoff/agc.toml vga_ac --corner ss --schematic --samples 0 -j 1 --out build/signoff/agc.sim.vga_ac.ss
    signoff sim signoff/agc.toml step --corner ss --schematic --samples 0 -j 1 --out build/signoff/agc.sim.step.ss

Each sim has its own ``--out``, because signoff empties that folder first.
A sim that fails stops the sweep, ends the sims still running and names the
bench and the value. The one failure that the sweep accepts is ``vga_ac``'s
post script refusing a law with too few points in its central window, as it
does at the short. Where ``vga_ac`` gives no figures, ``signoff sim benches/studies/rc_sweep.toml
vga_ac_fine`` is run at that corner, and ``signoff sim
benches/studies/rc_sweep.toml rc_dc --corner ss,ff`` runs once in the copy of
the built value. ``python -m groundwork_agc.measure.rc_sweep`` then writes
``doc/rc_sweep.csv``. The figures above come from ``benches/studies/rc_sweep.py``
on 2026-12-24, in two runs (the five series values and the short, then the two
parallel values) and a separate run of ``rc_dc`` after the parallel values were
added, all in copies of 54dde9c with uncommitted changes whose circuit, benches
and sign-off configuration equal those of 411cb58.

Running the benches
-------------------

You run a bench at one corner with ``signoff sim signoff/agc.toml vga_ac
--corner tt --schematic``, and the offset in mismatch with ``signoff sim
signoff/agc.toml vga_offset --schematic --samples 30``. The benches run in
signoff's HSPICE compatibility, which reads the kit in about 3 s. In that mode
every operating point starts again from the ``.nodeset`` values in the deck (the
mean of the ss and fs operating points at Vctrl = 1.65 V), and without them each
one falls back to gmin stepping, about 4 s. ngspice's own mode would carry each
point on from the last, but it takes about 50 s to read the kit for the VGA.

On one thread, ``vga_stage`` takes about 33 s a corner, ``vga_ac`` about 36 s and
``vga_offset`` about 8 s a sample (2026-12-23). The faulted VGA of the planted
fault takes about 160 s a corner in ``vga_ac``, because its operating points
lie far from the nodesets and fall back to gmin stepping.

Open points
-----------

The offset row misses, as described above, and the planted fault is not
caught, which the sweep of R_C shows to be out of reach. The load tail's
doubled drain capacitance on ``sl`` has not been looked at in the common-mode
loop, whose bench drives the stage's inputs at a fixed common mode. The nodesets name nets
inside the blocks, which an extracted netlist may not keep.
