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

Today the bias block, the control generator and the stage are built as
schematics. The output stage, the whole ``agc_vga`` and the ``vga_ac`` bench are
not built yet, and no block has a layout. Every device of the three blocks is an
instance of a primitive, and no block holds a source or another ideal element.

Bias
----

``agc_bias`` takes the 10 uA reference at ``iref``. The current drops across
``resistor_array_n`` (its sections in parallel, 41 kOhm) into the reference side
of a 1:4 mirror, and ``iref`` itself is the NMOS cascode bias ``vcascn``,
about 1.27 V at tt. The mirror's 40 uA output pulls the PMOS line through
``resistor_array_m`` (sections in series, 21 kOhm), which puts ``vcascp``
about 0.84 V below the line. Four PMOS mirrors share the line: one gives each
stage 10 uA and one gives the control generator 20 uA. A second
``resistor_array_n`` divides the supply for ``vcm``, the mid-rail reference of
the common-mode loops and of Vctrl.

Because ``iref`` carries the cascode bias, no bias node depends on another block
to start, and the operating point has no state without current.

Control generator
-----------------

A split-source pair (``diff_pair_split``) compares Vctrl with ``vcm``. Its
sources are joined by ``resistor_array_s`` (sections in series, R_C of about
11.8 kOhm) and each sits on its own 1:4 tail (I_C, about 21 uA). Each drain
also carries a fixed 1:2 offset I_k from a slightly narrower mirror
(``current_mirror_n2_c``), and a 1:4 PMOS mirror copies each drain current into
a tail line. When Vctrl is far from ``vcm`` the pair is fully steered and
x = I_C / (I_C + I_k), about 0.69. The tails and offsets share one bias line,
so the ratio I_k / I_C is set by mirror sizes alone.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``vctrl``
     - control voltage, gain rises with it
   * - ``vcm``
     - mid-rail reference from ``agc_bias``
   * - ``vtp``, ``vtn``
     - tail lines, 4 (I_C + I_k)(1 + x) and 4 (I_C + I_k)(1 - x), about 123 uA each at x = 0
   * - ``ibias``
     - 20 uA from ``agc_bias``
   * - ``vcascn``, ``vcascp``
     - cascode biases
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
   * - ``vtp``, ``vtn``
     - tail lines from the control generator
   * - ``ibias``
     - 10 uA from ``agc_bias``, for the common-mode amplifier
   * - ``vcm``, ``vcascn``, ``vcascp``
     - references from ``agc_bias``
   * - ``vdd``, ``vss``
     - supply

The input pair is ``diff_pair_split`` (4 fingers of W=7.5 L=0.5 a side, 30 um),
with ``resistor_array_w`` between its sources (both sections in parallel,
R_S of about 750 Ohm) and a 1:4 mirror on ``vtp`` under each source. The load
pair is ``diff_pair_s`` (8 um a side) with its drains on its gates and a 1:4
mirror of W=10 on ``vtn`` under its common source. The input pair is 3.75 times
wider than the load pair, which makes up for the gain that degeneration takes
(design review, finding 14).

Each output takes a 1:4 PMOS mirror whose line carries 1:2 copies of both tail
lines, so this fixed part tracks the tail sum at every x and corner and gives
about nine tenths of it. The rest comes from two 1:1 trim mirrors, which a
common-mode amplifier (``diff_pair_l`` on 40 uA) steers from the midpoint of
``resistor_array_n`` between the outputs. The trim loop alone sees the small trim
mirrors, so its second pole is high. Broken at the amplifier's gate, the loop has
47 dB of gain, 89 MHz of unity-gain frequency and 61 degrees of phase margin at
tt, 69 degrees at ss and 53 degrees at ff. These come from a scratch AC run of
2026-12-23 that is not kept in the repository, and no bench checks the loop's
stability yet.

By hand, the stage gain at x = 0 is gm / (1 + (gm + gmbs) R_S / 2) / gm_L with
the simulated gm of the input and load pairs, 1.250 at tt. The simulation gives
1.127, because the sense resistors and the output conductances also load the
outputs (``tests/test_vga_hand.py``).

Gain law
--------

The ``vga_stage`` bench drives the control generator and three stages from the
bias block, so the tail lines carry the load of the VGA. Stage 1 is measured,
stage 2 loads it and stage 3 loads stage 2. Vctrl is swept from rail to rail in
10 mV steps twice, with the input 0.5 mV either side of zero, and the difference
gives the low-frequency gain at every step. An AC run at 20 MHz at nine values of
Vctrl gives the roll-off, about 0.02 dB, which is interpolated between them. x is
taken from the currents of the two tail lines, which every tail mirrors 1:4. The
post script ``groundwork_agc.measure.vga_stage`` prints the figures below. The
line error is the largest departure from a least-squares line through the points
whose gain lies in the middle two thirds of the range, as the VGA's row judges
its central 20 dB of 31 dB.

The figures come from ``signoff run signoff/agc.toml`` in the working tree on
2026-12-23, on the schematic.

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
     - 14.05
     - 0.23
     - -6.31
     - 7.75
     - -7.64
     - 8.75
     - -0.627, 0.634
     - 0.689
   * - ss
     - 12.72
     - 0.20
     - -5.69
     - 7.03
     - -7.54
     - 8.47
     - -0.598, 0.606
     - 0.689
   * - ff
     - 15.38
     - 0.26
     - -6.91
     - 8.47
     - -7.72
     - 9.06
     - -0.654, 0.658
     - 0.689
   * - sf
     - 14.06
     - 0.24
     - -6.30
     - 7.76
     - -7.59
     - 8.73
     - -0.628, 0.634
     - 0.688
   * - fs
     - 14.02
     - 0.23
     - -6.29
     - 7.73
     - -7.67
     - 8.77
     - -0.626, 0.634
     - 0.690

The project's rows hold the range at 10.3 dB or more (a third of the 31 dB that
the architecture sizes R_S and R_C for) and the largest abs(x) under 0.75. The
output common mode stays within 38 mV of 1.65 V over 1.2 to 2.1 V at every
corner.

The VGA must span -1 dB or lower to +29 dB or higher with an output stage of
12 dB or less. Three stages at 2.1 V then ask the output stage for at least
5.8 dB at tt, 7.9 dB at ss, 3.6 dB at ff, 5.7 dB at sf and 5.8 dB at fs, and three
stages at 1.2 V allow it at most 16.1 dB (at ss). An output stage of 8 to 12 dB
meets both ends at every corner.

``doc/vga_stage_sweep.csv`` lists the gain and x every 50 mV at tt. You
regenerate it with ``make vga-table``.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - At Vctrl = 0 V (mA)
     - At Vctrl = 3.3 V (mA)
     - Budget (mA)
   * - stage, tt
     - 0.315
     - 0.315
     - 0.3
   * - control generator, tt
     - 0.306
     - 0.306
     - 0.15

The stage's current moves by under 1 uA from rail to rail at every corner, so
the supply current does not grow with gain (design review, finding 8). The
control generator's current is mostly the two tail lines, which carry a quarter
of every stage's tails, and it is twice its budget. Both excesses are listed as
open rows.

Running the bench
-----------------

You run the bench at one corner with ``signoff sim signoff/agc.toml vga_stage
--corner tt --schematic``. A run takes about 90 s on one thread, most of it
reading the kit in ngspice's own mode. ``signoff/agc.toml`` selects that mode,
because in HSPICE compatibility ngspice restarts gmin stepping at every point of
the sweep, and one point then takes seconds. The whole ``signoff run
signoff/agc.toml`` took 88 s of wall time and 6.8 core-minutes on 2026-12-23.

Open points
-----------

At Vctrl = 1.2 V the control generator's tail cascodes leave saturation by
41 mV at fs and 48 mV at ss, and the stage's load-tail cascode by 3 mV at fs.
One ``vcascn`` serves mirrors of unlike current density, and the low-density
tails of the control generator get the least headroom. The output stage, the
VGA's bandwidth and its offset in mismatch are not built or measured yet.
