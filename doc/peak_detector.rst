=============
Peak detector
=============

The peak detector (``agc_peak``) turns the amplitude of the VGA's two outputs
into a voltage that the integrator compares with a reference. Each output drives
an NMOS follower into its own MiM hold capacitor C_H, so a VGA offset raises one
hold node and lowers the other while their mean stays put. Each hold node
discharges through a res_high_po resistor R_D into a zero-signal replica, which
sits at the level that the hold node takes without a carrier. The reference
replica sits V_R above that zero-signal level, and V_R is chosen so that the
mean of the two hold nodes meets it at the target of 125 mV a side.

The block is a schematic until release 0.3. Every device is an instance of a
primitive, and the block holds no source or other ideal element.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``inp``, ``inn``
     - VGA outputs, at their common mode of about 2.7 V
   * - ``outcm``
     - the VGA outputs' common mode (``outcm`` of ``agc_vga``), which drives the
       replicas' gates and draws no current
   * - ``hp``, ``hn``
     - hold nodes, one for each output, about 1.5 V without a carrier
   * - ``ref``
     - reference, V_R above the zero-signal level, for the integrator
   * - ``zp``, ``zn``
     - zero-signal replicas, brought out so that a bench can watch them
   * - ``ib``
     - 30 uA bias current into the block, in the loop from a branch of the
       VGA's bias block
   * - ``vdd``, ``vss``
     - supply

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Primitive
     - Size and bias
   * - followers
     - one ``diff_pair_follow`` (side A on ``inp``, side B on ``inn``)
     - 4 fingers of W=10 L=1 a side (40 um2), I_f = 5 uA each
   * - hold capacitors
     - ``mim_array_l``, section A on ``hp`` and B on ``hn``
     - C_H = 2.39 pF a section at tt
   * - discharge resistors
     - ``resistor_array_n``, one section each
     - R_D = 81.8 kOhm at tt
   * - zero-signal replicas
     - eight ``diff_pair_follow`` in parallel, gates on ``outcm``
     - N = 8 times the follower at 8 I_f = 40 uA each
   * - follower sinks
     - ``current_source_n2d_x`` (W=10 L=5), one output a side, on ``g``
     - I_f
   * - replica sinks
     - ``current_source_n8d_w``, one output a side, on a line of their own,
       ``g2``, with its reference ``current_source_n4_w``
     - 8 I_f
   * - replica line
     - ``current_mirror_p4_m``, fed by a ``current_source_n2_x`` on ``g``
     - 4 I_f into the reference of ``g2``
   * - reference replica
     - one ``diff_pair_follow``, both sides on ``outcm``
     - 80 um2 at 2 I_f, so at the followers' current density
   * - reference sink
     - ``current_source_n6_x`` on ``g``
     - 2 I_f + I_R
   * - V_R
     - two ``resistor_array_r`` with all four sections in series, fed by
       ``current_mirror_p1_x``
     - I_R = I_f = 5 uA through 7.6 kOhm at tt
   * - bias
     - ``resistor_array_l`` (sections in parallel) and two more
       ``resistor_array_l`` for the PMOS lines
     - the NMOS and PMOS cascode biases

The bias current enters ``ib`` and drops across ``resistor_array_l`` into the
line ``g`` and its one reference, ``current_source_n12_x`` with its output on
its gate (twelve units of W=10 L=5), so each unit carries 2.5 uA and I_f, two
units, is one sixth of ``ib``. Only sources of one geometry stand on ``g``,
because devices of unlike length share a line in a ratio that moves with the
corner. Two sources of two units pull the two PMOS lines. One line feeds I_R
through a long 1:1 mirror, and the other feeds the replica sinks' own line
``g2`` through a 1:4 mirror. The node ``ib`` itself is the NMOS cascode bias, as in
the VGA's bias block, and each PMOS line gives its cascode bias from the drop
across a ``resistor_array_l``. The detector draws 0.165 mA at tt, ``ib``
included, against its budget of 0.3 mA.

Every current that sets a follower's level comes from devices of 200 um2 or more
at a low gm/Id (the follower sinks, the reference sink and the V_R source), because a few percent of error in one of these currents moves the
comparison point by a few mV. The first design took them from mirrors of
20 um2 a side and gave a comparison offset of 3.80 mV sigma (see
*Integrator*).

The zero-signal replicas carry the discharge current of R_D on top of their own
8 I_f, so their level moves a little with the amplitude. With N = 8 that move
stays under 1.5 mV up to 250 mV a side (see below). Without a carrier the hold
nodes and the replicas stand within 0.1 mV of each other at five corners.

Setting V_R
-----------

A follower is far from an ideal peak detector at 20 MHz. Its 5 uA keep-alive
sink discharges C_H by about 100 mV in one carrier period, so the hold node
recharges on every peak and droops between them, and its mean rises by only
37.7 mV above the zero-signal level at 125 mV a side at tt. A reference at
125 mV above the zero-signal level would balance the loop near twice its
target. V_R is therefore set from the simulated detector output.

The reference replica is a follower pair on ``outcm`` at the followers' current
density, so its source sits at the zero-signal level. The PMOS mirror drives
I_R into ``ref`` and through the four sections of ``resistor_array_r`` to that
source, and the reference sink takes I_R away again, so V_R = I_R R_R follows
the resistor corner. The offset is put on the replica's source rather than on its gate,
because a gate above the VGA's 2.7 V common mode would leave under 0.5 V for
the PMOS mirror that feeds it.

``resistor_array_r`` was sized from ``det_mv`` at tt (37.7 mV), which leaves
the reference 0.14 mV above the detector's output at tt. The row ``ref_error``
of ``signoff/agc.toml`` holds that error between -12 and +15.5 mV at every
corner. The loop settles where the mean hold voltage meets the reference, at
125 mV a side plus this error over the slope. At the lowest slope of the five
corners (0.485 V/V) the window keeps the settled level within 100 to 157.5 mV a
side (200 to 315 mV differential) before any mismatch.

The common mode of the carrier matters little. With the carrier at 2.64, 2.73
and 2.82 V the reference error at tt was +0.34, +0.14 and -0.06 mV (scratch
runs of the ``pd_pole`` schedule with the project's runner on 2026-12-23). The
benches drive the carrier at 2.93 V, the VGA's output common mode at tt (2.89
to 2.98 V over the five corners), where the error at tt is -0.28 mV on the
schematic.

Figures
-------

The ``pd_pole`` bench drives ``inp`` and ``inn`` in antiphase with a 20 MHz
carrier at 2.93 V, the common mode of ``agc_vga``'s outputs at tt, and ``outcm``
with the same DC level. The amplitude steps, at zero crossings of the carrier,
through none, 62.5, 125, 131.25, 118.75 and 250 mV a side, 0.5 us each. The
post script ``groundwork_agc.measure.pd_pole`` reads the waveform and prints
the figures below. Each level is measured as the mean over its last four
carrier periods, and a level that still moves by more than 0.05 mV between its
last two periods and the two before fails the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``fp_mhz``, ``tau_ns``
     - pole of the decay after the 10 % drop from 131.25 to 118.75 mV
   * - ``attack_ns``
     - 10 % to 90 % of the rise after the step from 62.5 to 125 mV
   * - ``slope``
     - change of the mean hold voltage per volt of amplitude, from 118.75 and
       131.25 mV
   * - ``det_mv``
     - mean hold voltage above the zero-signal level at 125 mV
   * - ``ref_error_mv``
     - the reference less that mean hold voltage
   * - ``replica_move_p_mv``, ``replica_move_n_mv``
     - each replica's largest move from its level without a carrier, over
       62.5 to 250 mV (``replica_move_mv`` prints both without their sign)
   * - ``det_low_mv``, ``det_high_mv``
     - mean hold voltage above the zero-signal level at 62.5 and 250 mV
   * - ``idd_ma``
     - supply current, ``ib`` included

The mean of the two hold nodes repeats every half carrier period, so its
envelope is its mean over half periods. The pole comes from a geometric fit to
the half-period means after the drop, taken while they exceed 1 % of the first
one. The attack is timed on the sliding half-period mean, which puts a floor of
about 20 ns under it.

The figures at five corners come from ``signoff run signoff/agc.toml`` on
2026-12-23 (on the schematic, with the carrier at 2.73 V). The table of section
Layout gives the current figures on the schematic and after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - fp (MHz)
     - Attack (ns)
     - Slope (V/V)
     - det (mV)
     - Reference error (mV)
     - Replica move p, n (mV)
     - det at 62.5, 250 mV (mV)
   * - tt
     - 8.11
     - 41.0
     - 0.506
     - 37.73
     - 0.14
     - 1.31, 1.31
     - 10.9, 109.5
   * - ss
     - 7.31
     - 43.3
     - 0.519
     - 39.08
     - 3.68
     - 1.22, 1.22
     - 11.3, 112.4
   * - ff
     - 8.76
     - 39.2
     - 0.487
     - 35.89
     - -3.32
     - 1.43, 1.43
     - 10.2, 105.4
   * - sf
     - 8.13
     - 41.0
     - 0.508
     - 37.91
     - -0.05
     - 1.31, 1.31
     - 10.9, 110.0
   * - fs
     - 8.10
     - 41.0
     - 0.504
     - 37.55
     - 0.33
     - 1.30, 1.30
     - 10.8, 109.1

The reference error is largest at ss and ff, where the resistor and capacitor
corners move the detector's output by +1.3 and -1.8 mV and V_R by about +5 and
-5 mV, so V_R follows the resistor corner more strongly than the detector does.
At the measured slope the error moves the settled level by +7.1 mV a side at
ss and -6.8 mV at ff, about 0.5 dB. Both replicas move by 1.22 to 1.43 mV,
under the 2 mV of the row ``replica_move``.

.. figure:: peak_hold.svg

   The hold nodes and the half-period mean of both around the step from 62.5 to
   125 mV (0.8 us) and the drop from 131.25 to 118.75 mV (1.8 us), at tt, in mV
   above the zero-signal level. ``make pd-plot`` draws it from the ``tt`` run
   of the last ``signoff run signoff/agc.toml``.

The pole
--------

The hold node's pole is not 1/(2 pi R_D C_H). At tt that figure is 0.81 MHz,
while the fit gives 8.11 MHz. Under the carrier the follower conducts near
every peak and its sink discharges the hold node between peaks, so the hold
node sees a conductance of 114 uS, against 12 uS for R_D alone. That
conductance, from 1 uA pushed into each hold node in ``tests/cases/pd_hand.sp``,
gives a pole of 7.59 MHz with C_H, within 7 % of the fit. For the loop this
means tau_d of about 19 ns instead of the 60 ns of the plan, which damps the
loop more. The open row ``miss:pd_pole_rc`` records the difference.

A keep-alive sink small beside the R_D current would bring the pole back to
R_D C_H, but the replicas would then have to carry the R_D current at a far
lower density. A sweep of the sink current, C_H, R_D and N with single kit
devices at tt (scratch runs on 2026-12-23) found the slope near its highest
(0.50) with the sink at 4 to 6 uA and C_H of 2.4 pF, while holding the replica
move under 2 mV at 0.25 uA of sink would need N of about 100.

Checks
------

``tests/test_pd_hand.py`` runs ``pd_pole`` and ``tests/cases/pd_hand.sp`` at
tt with the project's runner and compares their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - From pd_pole
     - Second simulation
     - Held to
   * - slope
     - 0.5060
     - 0.5062, from 120 and 130 mV in a run of their own
     - 10 %
   * - pole
     - 8.11 MHz
     - 7.59 MHz, from the hold node's conductance and C_H
     - 30 %
   * - pole
     - 8.11 MHz
     - 0.81 MHz, 1/(2 pi R_D C_H)
     - 50 %, an expected failure (``miss:pd_pole_rc``)
   * - offset of 40 mV on each output
     - 
     - ``hp`` moves by 29.5 mV and the mean of both hold nodes by 0.09 mV
     - under a tenth of ``hp``'s move
   * - offset of 85, 125 and 200 mV on each output
     - 
     - the mean of both hold nodes moves by 0.40, 0.86 and 2.23 mV
     - under a tenth of the offset

VGA offset
----------

A VGA offset puts a DC difference on the outputs, which lifts one hold node and
lowers the other. Their mean moves only through the curvature of the followers'
law, and the loop answers a move of the mean by moving the amplitude a side by
the move over the slope. The hand case runs 125 mV a side with a DC offset
added to ``inp`` and taken from ``inn`` (``tests/cases/pd_hand.sp`` at tt,
``tests/test_pd_hand.py``, run on 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Offset a side (mV)
     - Move of the mean (mV)
     - Level error at a slope of 0.506 V/V (dB)
   * - 40
     - 0.09
     - -0.01
   * - 85
     - 0.40
     - -0.06
   * - 125
     - 0.86
     - -0.12
   * - 200
     - 2.23
     - -0.31

The worst of 30 VGA offset samples, -12.49 mV at the input at the highest gain,
puts about 125 mV a side on the outputs at 26 dB, which costs about 0.12 dB of
level. This is why the VGA has no offset loop (*VGA*, section Offset).

``tests/test_pd_pole.py`` checks the post script on made-up waveforms with one
pole, including rising and falling envelopes, limits just past and just inside
each of its own bounds, and missing, flat or garbled waveforms and schedules.

Running the bench
-----------------

You can run the bench at one corner with ``signoff sim signoff/agc.toml pd_pole
--corner tt --schematic``. It takes about 60 s on one thread. The post script
also runs on its own on a run folder::

    .venv/bin/python -m groundwork_agc.measure.pd_pole build/signoff/agc/spec/pd_pole/tt

Layout
------

``agc_peak`` is drawn from its schematic as the VGA's blocks are (*Block
layout*), with the floorplan in ``layout/blocks/agc_peak.py``. The followers
and the reference replica stand in the first column, beside the input pins on
the block's left edge, so that the inputs, which load the VGA's output pole,
run only across that column's channel: 19.7 and 20.9 fF of wiring on ``inp``
and ``inn`` after extraction, against 127 fF each when the pins stood at the
right end and the inputs ran the length of the band (``signoff extract``,
2026-12-25). The inputs are signal nets, each with an empty slot on either
side. The hold capacitors (``mim_array_l``, hp on section A's top plates, hn on
B's, vss on the bottom plate) take the next column, on their own, so no device
edge lies under capm (capm.10). The eight zero-signal replicas follow in three
columns, then R_D, V_R's resistors, the long sources and the bias resistors,
and the two PMOS mirrors in an n-tap ring of their own. The block is
601.2 x 103.2 um, 62,048 um2, and passes DRC, LVS, extraction and the structure
check (``signoff run signoff/agc.toml`` on the tree that moves the followers
beside the input pins, 2026-12-25).

With the detector and the integrator drawn, ``pd_pole`` and ``offset`` run on
their extracted netlists. The table gives each figure on the schematic and
after extraction (``signoff sim signoff/agc.toml pd_pole --schematic`` and
``signoff sim signoff/agc.toml pd_pole offset`` on the tree that sets the
carrier's common mode to 2.93 V, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ``ref_error_mv`` (-12 to 15.5)
     - -0.28 / -1.94
     - 3.25 / 2.04
     - -3.72 / -6.00
     - -0.45 / -2.10
     - -0.10 / -1.76
   * - ``replica_move_mv`` (at most 2), worse side
     - 1.32 / 1.36
     - 1.23 / 1.26
     - 1.44 / 1.50
     - 1.33 / 1.36
     - 1.32 / 1.36
   * - pole (MHz), stretch row
     - 8.12 / 6.82
     - 7.31 / 6.25
     - 8.77 / 7.36
     - 8.13 / 6.90
     - 8.10 / 6.74
   * - slope at 125 mV a side (V/V)
     - 0.511 / 0.525
     - 0.524 / 0.534
     - 0.491 / 0.511
     - 0.513 / 0.526
     - 0.509 / 0.523

The rows hold after extraction. The pole falls by about a sixth, because each
hold node carries 485 (hp) and 478 fF (hn) of wiring after extraction on top of
C_H = 2.39 pF: 197 and 215 fF to vss, 138 fF between hp and hn, and the rest to
other nets, the zero-level nodes among them. Each input couples 4.3 fF to its
own hold node; with the inputs routed the length of the band, as before the
followers stood beside the input pins, that coupling was 53 fF and the pole
fitted 5.22 to 5.69 MHz. A hand count of the array's own share gives about 110 fF between
the two hold nodes: each section's metal5 straps cross the other section's
top plates 18 times (1.6 x 7.8 um at 68.33 aF/um2 and 82.82 aF/um of edge,
the kit's Magic rules for metal5 over metal4, about 2.1 fF each, 76 fF in
all), the neighbouring top plates add about 14 fF and the parallel straps
about 20 fF, against 138 fF extracted. Toward vss the straps over the bottom
plate (19.63 aF/um2 and 54.15 aF/um for metal5 over metal3) and the top
plates' edges over it (70.52 aF/um) give about 97 fF a node and the section
bus about 5 fF, and the routes (about 300 um of metal3 and the tracks, counted
on the floorplan that first drew the detector) about 36 fF, about 140 fF
against 197 fF extracted; the rest was not traced. With
about 20 % more capacitance on the hold nodes, the slope rises by 0.006 to
0.011 V/V.

Open points
-----------

- The pole is about ten times 1/(2 pi R_D C_H) (``miss:pd_pole_rc``).
- The hold nodes' wiring (about 0.48 pF each) slows the pole after extraction;
  the loop's rows see it only once ``agc`` is drawn.
- The followers' and replicas' mismatch is judged with the integrator's
  comparison offset (*Integrator*).
