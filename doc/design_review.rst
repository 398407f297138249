=============
Design review
=============

The loop and its primitives follow the plan in *groundwork-agc architecture*.
Before any design work, three readers who had no part in it examined the plan
against the requirements and reported thirteen findings. These are listed in
*Design review of the architecture*, and the plan was changed for each of them
without easing any limit. This page is where you look up how the design answers
a finding and which bench or sign-off run shows the answer.

The primitive library, the loop model, the whole VGA (bias, control
generator, stages and output stage), the peak detector, the integrator with its
output clamp and the closed loop exist today as schematics. They are judged by
``signoff run signoff/agc.toml`` with the ``vga_stage``, ``vga_ac``,
``pd_pole``, ``offset``, ``clamp`` and ``step`` benches at five corners and the
``vga_offset`` and ``offset`` benches in 30 mismatch samples. The rings, the differential pair, the cascoded current mirror,
the resistor array and the MiM array are built at three sizes each and judged
by ``signoff run signoff/primitives.toml`` (DRC, LVS and extraction) with the
``pair_caps``, ``mirror_dc``, ``res_dc`` and ``mim_caps`` benches at tt, ss and
ff. That run ends OPEN, because LVS of a ring alone is a tool row. A finding
whose bench is marked *planned* concerns a block or bench that is not built
yet, and its open row stays in the list of pending rows that ``make check``
prints.

Findings of the design review
-----------------------------

The severities and the figures of the failing cases come from *Design review of
the architecture*. The figures there are single-device ngspice operating points
at tt unless a behavioural model is named.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 1
     - The VGA stage took its load current as the tail current less a PMOS
       bleed.
     - For the bleed to stay positive at x = -0.75, the load is left with 1/49
       of the tail at x = +0.75. The input pair then needs a gm/Id of 2.3 /V
       (Vgs of 1.43 V), and the tail node of stage 1 falls to 0.22 V. A mirror
       error of 1 % shifts the load current by 21 to 31 % and the gain by 1 to
       2 dB per stage. An error of 3.2 % turns the load off and locks the loop
       at maximum gain.
     - high
     - Each stage is a gm-ratio stage. The input pair runs on a tail of
       I0(1+x) and a diode-connected NMOS load pair on a separate tail of
       I0(1-x), while common-mode feedback sets the PMOS loads. No current in
       the stage is formed as a difference.
     - Run exists for the stage. In ``signoff run signoff/agc.toml`` of 2026-12-23 (on the schematic) the ``vga_stage`` bench
       shows the stage at x of 0.69 (both rails of Vctrl) with its load tail
       at 0.31 I0 or more, and gains of -7.7 to -7.5 dB and 8.5 to 9.1 dB
       there at five corners. ``tests/test_blocks.py`` holds every block to
       primitive instances, so no current is formed by a subtraction. In the
       same run of 2026-12-23 every one of the 30 mismatch samples of
       ``vga_offset`` found its null at the highest gain, so no sample lost its
       load. In ``signoff run signoff/agc.toml`` on e315bd5 (2026-12-24) the
       ``step`` bench starts the loop with ``vctrl`` at 0 V and at vdd, and
       the loop settles from both within 0.21 to 0.90 us at five corners
       (*Loop*).
   * - 2
     - The control generator could not reach the planned x.
     - With I0 R_C = 0.6 V and Vctrl at 1.65 ± 0.45 V, body effect and the
       compression of the pair limit the simulated x to 0.53. Two stages then
       give 20.5 dB, short of the 24 dB of ``gain_range``.
     - high
     - Three gm-ratio stages are used at x up to 0.55, which gives 31 dB. R_C
       is sized from x(Vctrl) as simulated at all five corners, and the sinks
       are of the wide-swing kind.
     - Run exists for one stage. In ``signoff run signoff/agc.toml`` of 2026-12-23 (on the schematic) x reaches -0.60 to -0.65 at
       1.2 V and 0.61 to 0.66 at 2.1 V, and one stage spans 12.7 to 15.4 dB
       over 1.2 to 2.1 V at five corners (three stages 38 to 46 dB). The
       project's row ``vga_stage_range`` holds 10.3 dB. The ``vga_ac`` bench
       in the run of 2026-12-23 gives ``range_db`` of 38.2 to 46.0 dB against
       24 dB at five corners.
   * - 3
     - The discharge resistor of the detector was returned to ground.
     - The hold node sits near 1.4 V and, with tau_d = 50 ns, droops by
       0.55 V within 25 ns. The carrier has an amplitude of 125 mV and falls
       at 15.7 mV/ns, so the follower stays on and the ripple is 100 %. R_D C_H
       is then no pole of the loop, and the damping figure and the
       hold-capacitor fault had nothing to rest on.
     - high
     - The resistor is returned to the source of a zero-signal replica
       follower. The decay then forms a pole toward zero amplitude.
     - Run exists for the detector and the loop. In ``signoff run signoff/agc.toml`` of 2026-12-23 (on the schematic)
       the ``pd_pole`` bench shows each hold node returning to its zero-signal
       replica, which moves by 1.22 to 1.43 mV up to 250 mV a side at five
       corners (row ``replica_move``, 2 mV), with a pole of 7.3 to 8.8 MHz and
       an attack of 39 to 43 ns. The pole is about ten times 1/(2 pi R_D C_H),
       because the follower and its keep-alive sink discharge the hold node
       faster than R_D; ``tests/test_pd_hand.py`` matches it to the hold
       node's conductance under the carrier and keeps the R_D C_H comparison
       as an expected failure (``miss:pd_pole_rc``, *Peak detector*, section
       The pole). The ``step`` bench settles at five corners and the entry
       of the hold-capacitor fault catches a pole four times slower (rows 7
       and 12, *Loop*).
   * - 4
     - ABBA placement of single fingers gave the two drains unequal diffusion.
     - Side A held both outer strips. The drain strips of A and B came to
       2:1, 3:2 and 5:4 for the three sizes, a drain mismatch of about 30, 16
       and 8 % against the 5 % of ``pair_drain_symmetry``. A dummy on the outer
       drain strip would be tied to the rail and would not be a shorted device.
     - high
     - Each side is built of two-finger units (source, drain, source) that are
       placed ABBA. The dummies share the outer source strip and have their
       gates on the ring.
     - Run exists. In ``signoff run signoff/primitives.toml`` of 2026-12-23
       the ``pair_caps`` bench gave a worst ``drain_mismatch_pct`` of 0.24 %
       (limit 5 %) and a worst ``gate_mismatch_pct`` of 0.41 % (limit 2 %)
       over the three sizes at tt, ss and ff. LVS of ``diff_pair_s``,
       ``diff_pair_m`` and ``diff_pair_l`` passes.
   * - 5
     - A full-wave detector took the offset of the VGA for signal.
     - At 12.5 mV of input and a gain of 20, an input offset of 2.7 mV lowers
       the settled level to 196 mV, while 200 mV of input settles at 247 mV.
       The spread is then 2.0 dB. The medium pair has a sigma(dVt) of 3.7 mV,
       and about 14 of 30 samples would fail ``settled_spread_mc``.
     - high
     - Each output has a half-wave detector with a separate hold. The OTA
       compares the mean of the two holds with the reference replica, and the
       offset cancels in that mean.
     - Run exists for the detector. In ``tests/cases/pd_hand.sp`` at tt
       (``tests/test_pd_hand.py``), 40 mV of offset on each output at 125 mV
       a side moves ``hp`` by 29.5 mV and the mean of both hold nodes by
       0.09 mV. In ``.ci/run`` on a clean clone of 71512c8 (2026-12-24) the ``envelope`` bench's 30 mismatch samples, with its
       12.5 mV level, give a spread of 0.68 to 0.82 dB against 2 dB (row
       ``settled_spread_mc``).
   * - 6
     - The shorted-degeneration fault might flip no row, and nine sweep
       points hide the error.
     - In a behavioural sweep the faulted VGA shows 0.26 dB of error over the
       central 20 dB and the clean one 0.42 dB. Nine points 112 mV apart put
       one to three points in that window, and three symmetric points of an
       odd curve fit with 0 dB of error.
     - high
     - The ``vga_ac`` bench steps Vctrl by 10 mV or less. The fault is
       simulated before its entry is written. If no row flips, it stays a
       listed miss and the design is not changed to make it flip.
     - Run exists. ``vga_ac`` steps Vctrl by 10 mV, ``tests/test_vga_ac.py``
       fails a window of 19 points and a step of 10.1 mV, and the clean VGA has
       39 to 50 points in its window. The fault was simulated in ``signoff run
       signoff/agc.toml`` of 2026-12-23: only 13 or 14 points lie in the
       faulted window, with 0.13 to 0.17 dB of error against 0.34 to 0.37 dB
       for the clean VGA, so no row flips. The fault stays listed as
       ``agc:faults:shorted_degeneration``.
   * - 7
     - The hold-capacitor fault has little margin.
     - With four times C_H, a behavioural model with the numbers of the plan
       settles in 1.2 us at tt against the limit of 1 us.
     - medium
     - The fault entry is written only after the transistor loop has shown
       the failure, and its margin is recorded with it.
     - Run exists. With four times C_H the loop rings after the step up and
       its envelope still moves by 0.65 to 12.2 % at the end of the 1.5 us
       phase at every corner, so ``settle_us`` prints the phase's length and
       the entry ``hold_cap_4x`` (``fails = spec:settling``) catches the
       fault at five corners in ``signoff run signoff/agc.toml`` on e315bd5
       (2026-12-24). The clean loop settles in 0.44 to 0.59 us, which leaves
       0.41 us of margin. The smallest drift, 0.65 % at ff, is about three
       times the 0.2 % that ends a phase, which is the fault's margin. The in-loop form of the loop model gives 0.49 us at
       k = 9 with tau_d of 60 ns and 1.64 us with 240 ns (the loop model
       guide, from ``make model`` on 2026-12-23).
   * - 8
     - The supply current grew with gain.
     - With tails in proportion to (1+x), each stage draws 0.65 mA at
       x = 0.63 and the loop 2.46 mA. At the top of Vctrl, with a reference
       that is 17 % high at ff, the loop reaches 3.2 mA against the 3 mA row.
     - medium
     - The two tails of each stage add up to 2 I0, and the current does not
       change with x. The ``envelope`` bench prints ``idd_ma`` at each level
       and corner.
     - Run exists for the stage. In ``signoff run signoff/agc.toml`` of 2026-12-23 (on the schematic) the stage draws 0.314 to
       0.316 mA at both rails of Vctrl at five corners, and moves by under
       1 uA from rail to rail. The whole VGA draws 1.83 to 2.10 mA and moves
       by under 15 uA from 1.2 to 2.1 V at five corners (``vga_ac`` in the run
       of 2026-12-23). In ``.ci/run`` on a clean clone of 71512c8 (2026-12-24) the loop draws 2.11 to 2.39 mA at
       five corners, the greatest over its three levels, which differ by
       under 6 uA (``idd_ma`` of the ``envelope`` bench, row
       ``supply_current``, 3 mA).
   * - 9
     - The envelope bench judged levels that lie outside the range of the VGA.
     - Margin levels of 6.25 and 400 mV need 36 dB where the VGA has 34 dB. At
       6.25 mV the output reaches only 198 mV, 2.04 dB low, and the spread
       fails on that level alone.
     - medium
     - Only levels from 12.5 to 200 mV are judged, and both ends are among
       them (three levels in the short form and nine in the long form). A level
       outside that span is not judged.
     - Run exists. The ``envelope`` bench judges 12.5, 50 and 200 mV and
       nothing outside (spread 0.64 to 0.87 dB at five corners in ``.ci/run`` on a clean clone of 71512c8 (2026-12-24)),
       and its long form nine levels from 12.5 to 200 mV (0.82 dB at tt).
   * - 10
     - The estimate of CI time left out the fault runs and did not scale to
       two cores.
     - 15 minutes on 8 cores is 120 core-minutes, or 60 minutes on 2 cores.
       The three loop faults add 15 simulations of their rows on top of that.
     - medium
     - The budget is 90 core-minutes for both configurations together with
       every fault. Each short bench is timed on one thread, and its short form
       is set from that time.
     - The CI time recorded on each landing, held against the budget of 90
       core-minutes. The table of bench times is planned.
   * - 11
     - THD at 1 MHz misses its stretch row by about 14 dB.
     - At 1 MHz the peaks are 1 us apart, and the hold nodes fall almost to
       zero between them. The model gives 0.21 V peak to peak of ripple on
       Vctrl (0.7 VT) and a THD of -16 dB against the -30 dB of the row.
     - medium
     - No fix in the loop for now. The row is measured and printed as a
       stretch row, and a ping-pong hold is left to a later study.
     - Run exists, and the stretch row misses. ``thd_db`` of the ``thd``
       bench is -10.8 to -11.9 dB at five corners in ``.ci/run`` on a clean clone of 71512c8 (2026-12-24)
       (``miss:thd_1mhz``). The ping-pong hold stays the open row
       ``later:study:ping_pong_hold``.
   * - 12
     - A loop that starts with Vctrl at a rail might not recover.
     - At power-on the integrator output can sit at 0 V, which is 1.65 V
       below the centre and gives x = -1. With a subtracted load the stages
       could also lock at zero load current.
     - medium
     - x is clamped at 0.75. The ``step`` bench starts the loop from each rail
       and prints ``startup_us``.
     - Run exists. The integrator's clamp holds ``vctrl`` between 0.81 and
       2.31 V (``clamp`` bench), and x stays under 0.69 from rail to rail
       (row ``vga_stage_clamp``). ``startup_us`` of the ``step`` bench, from
       ``vctrl`` at 0 V and at vdd, is 0.76 to 0.90 us at five corners in
       ``signoff run signoff/agc.toml`` on e315bd5 (2026-12-24).
   * - 13
     - The loop time constant assumed the ideal detector gain of 0.88 V/V.
     - A first simulation of one half-wave follower detector at tt, made after
       the review, gave 0.3 V/V at 125 mV with matched replica currents, or an
       offset of 80 mV with a 20 uA replica. tau_L would then be about 430 ns,
       and settling by (16) about 1 us.
     - high
     - The ``pd_pole`` bench prints the gain of the detector at the target
       amplitude, and gm_I/C_I is set from that figure.
     - Run exists for the detector. In ``signoff run signoff/agc.toml`` of 2026-12-23 (on the schematic)
       ``slope`` of the ``pd_pole`` bench is 0.487 to 0.519 V/V at 125 mV a
       side at five corners, and 0.506 at tt, which a run at 120 and 130 mV
       repeats within 0.1 % (``tests/test_pd_hand.py``). V_det is then about
       63 mV rather than the 42 mV of the plan. The reference is set from the
       detector's output (``det_mv``, 37.7 mV at tt), and the row ``ref_error``
       holds it within -3.3 to +3.7 mV of that output at five corners.
       gm_I (106.7 uS at tt) and C_I (3.68 pF) give tau_L = 117 ns at the
       measured slope, and ``settle_us`` of the ``step`` bench is 0.44 to
       0.59 us at five corners in ``signoff run signoff/agc.toml`` on
       e315bd5 (2026-12-24), against a limit of 1 us. The loop model fed with
       the loop's own figures gives 0.16 us at tt, because its detector is a
       linear pole and the hold nodes discharge at their sinks' slew
       (``miss:model_step_up``, *Loop model*, section Predicting the
       transistor loop).

Findings 1 and 5 were raised by more than one reader and finding 3 by all
three. Finding 13 did not come from the review itself but from the first
detector simulation that followed it. The design answers are described in the
sections *The gain law*, *The detector*, *Loop dynamics*, *Start-up* and *THD
at 1 MHz* of *groundwork-agc architecture*.

Review of the release 0.2 plan
------------------------------

The plan for the transistor loop was reviewed once more, by hand figures and a
behavioural model, before release 0.2 was started. These findings are listed in
*Design review of the architecture*, section *Release 0.2 plan*. Only finding 14
and finding 17 concern blocks that are built today.

.. list-table::
   :header-rows: 1
   :widths: 4 20 28 7 23 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 14
     - Degeneration lowers the VGA's top gain below what the 12.5 mV input
       needs.
     - At gm R_S/2 = 0.5 an equal-pair stage loses 4.4 dB at x = 0.75, so three
       stages top out near 24 dB where 26 dB is needed.
     - high
     - The input pair (30 um a side) is 3.75 times wider than the load pair
       (8 um), with R_S of about 750 ohm. The output stage gives about
       10.4 dB, and the VGA must span -1 dB or lower to +29 dB or higher.
     - Run exists for one stage. In ``signoff run signoff/agc.toml`` of 2026-12-23 (on the schematic) one stage gives 7.0 to 8.5 dB
       at 2.1 V and -6.9 to -5.7 dB at 1.2 V at five corners, which leaves
       the output stage between 7.9 dB (ss) and 16.1 dB. The hand figure of the
       gain at x = 0 is in ``tests/test_vga_hand.py``. In the same run the
       ``vga_ac`` bench gives a span from -10.3 to -6.7 dB up to 31.5 to
       35.7 dB (ss lowest), and a bandwidth of 103 to 114 MHz at the highest
       gain.
   * - 15
     - The integrator winds past the clamp with no signal.
     - Given in the review.
     - medium
     - An output clamp on the integrator, and Vctrl preset by ``.ic``.
     - Run exists for the clamp. The ``clamp`` bench finds the integrator's
       no-signal windup held at 2.29 to 2.31 V and a clipped output's pull
       held at 0.81 to 0.92 V at five corners (rows ``clamp_high`` and
       ``clamp_low``, ``signoff sim signoff/agc.toml clamp --schematic`` of
       2026-12-24), against about 3.1 V without the clamp. ``startup_us`` of
       the ``step`` bench is 0.76 to 0.90 us. The long ``envelope`` run at tt
       (nine levels of 2.5 us, 2026-12-24) moves no level by more than
       0.001 dB between 1.5 and 2.5 us into it, and the first level, from
       ``vctrl`` preset to 1.93 V, settles within its 1.5 us.
   * - 16
     - A shared-source OTA input does not form the mean of two unequal hold
       nodes.
     - Given in the review.
     - high
     - One degenerated half-transconductor for each hold node.
     - Run exists. ``signoff run signoff/agc.toml`` of 2026-12-23 gives ``split_error_mv`` of 0.17 to 0.22 mV at five
       corners and under 0.47 mV in 30 mismatch samples, with 150 mV between
       the hold nodes (row ``integrator_split``, 0.5 mV).
       ``tests/test_blocks.py`` holds each half to one hold node and ``ref``,
       and keeps the clamp off the hold nodes and ``ref``. In ``.ci/run`` on a clean clone of 71512c8 (2026-12-24)
       the loop's 30 mismatch samples, whose VGA offsets put up to 195 mV of
       DC on the output at the 20 mV level of the ``step`` bench, settle with
       a spread of 0.68 to 0.82 dB (``settled_spread_mc``).
   * - 17
     - The detectors' convex law turns VGA offset into a level error.
     - Given in the review.
     - high
     - The first stage is sized for an input-referred VGA offset sigma of
       1.5 mV or less.
     - Run exists, and the row misses. ``offset_mv`` of the ``vga_offset``
       bench in 30 samples has a sigma of 5.02 mV (worst sample -12.49 mV) in
       ``signoff run signoff/agc.toml`` of 2026-12-23. Three sizing attempts
       reached 1.63 mV at best and stand in the row's ``out_of_reach`` list.
       The detector as built moves the mean of its hold nodes by 0.09, 0.40,
       0.86 and 2.23 mV for 40, 85, 125 and 200 mV of offset a side at
       125 mV (``tests/test_pd_hand.py``, 2026-12-24), so the worst sample
       costs about 0.12 dB of level, far less than the review's follower
       model gave. The loop's rows in mismatch judge the rest (*VGA*, section
       Offset): in ``.ci/run`` on a clean clone of 71512c8 (2026-12-24) every settled level of the 30 samples lies within
       222.9 to 270.6 mV and every spread within 0.68 to 0.82 dB.
   * - 18
     - The offset budget counted only the OTA's input pair.
     - Given in the review.
     - medium
     - A comparison offset sigma of 3 mV or less in total.
     - Run exists. In the same run ``offset_mv`` of the ``offset`` bench has
       a sigma of 2.59 mV in 30 samples (row ``comparison_offset``, 3 mV),
       worst -6.91 mV. With the clamp's tail added on the integrator's diode
       line the same 30 seeds draw other samples, and ``signoff sim`` of
       2026-12-24 gives 1.88 mV. The followers and the reference replica of ``agc_peak``
       have 40 um2 of gate a side (``diff_pair_follow``), and the integrator's
       loads and tails and the detector's sinks and V_R source are mirrors of
       200 um2 a side at a low gm/Id. A first detector with mirrors of 20 um2
       a side gave 3.80 mV (*Integrator*, section The comparison offset).
   * - 19
     - CI runs past 90 core-minutes.
     - Given in the review.
     - high
     - Short forms of the loop benches, each timed on one thread.
     - The time of each sign-off run on each landing.
       ``signoff run signoff/agc.toml`` took 21.8 core-minutes of user time,
       with its fault, on 2026-12-23 (the VGA guide, section Running the
       benches), and 39.8 core-minutes (7.4 minutes of wall time) with the ``pd_pole`` bench (about 60 s a
       corner on one thread) and the ``offset`` bench (about 20 s a run, five
       corners and 30 samples) added. A first timing of the VGA and the
       detector together, open loop, took 62 s for 1 us of a 20 MHz carrier at
       a 0.5 ns step on one thread (2010 time points, scratch run at tt), so
       the closed loop's benches need the short forms of the plan. The
       ``step`` bench runs 5 us and 2 us at a 1 ns step, about 180 s a corner
       on one thread, and with it and the hold-capacitor fault the whole run
       took 72.5 core-minutes on 2026-12-24. With the ``envelope`` and
       ``thd`` benches and the envelope's 30 mismatch samples it took 131
       core-minutes on a clone of 216deea (2026-12-24), and ``.ci/run`` on a
       clean clone of 9cbbe4d 134 core-minutes in all, so CI would run about
       70 minutes on 2 cores (``miss:agc_signoff_time``, *Loop*, section
       Running the bench).

The failing cases of findings 15 to 19 are given in *Design review of the
architecture* and not repeated here.

Review of the VGA's offset
--------------------------

The VGA as built missed the offset row, and the plan proposed an offset loop.
A third review worked hand figures through it, listed in *Design review of the
architecture*, section Third round: the VGA's offset. Nothing was simulated in
that review.

.. list-table::
   :header-rows: 1
   :widths: 4 20 28 7 23 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 20
     - A correction learned at one gain is wrong at another.
     - Given in the review.
     - high
     - No offset loop. The detector tolerates the offset as built.
     - Run exists for the detector and the loop's settling.
       ``tests/test_pd_hand.py`` (2026-12-24) moves the mean of the hold
       nodes by 0.86 mV for 125 mV of offset a side, 0.12 dB of level. The
       ``step`` bench on the 30 fixed seeds at tt (``signoff sim
       signoff/agc.toml step --schematic --samples 30`` on e315bd5) carries
       -178 to +195 mV of output DC at its 20 mV level and settles every
       sample within 0.40 to 0.62 us after the step up and 0.53 to 0.77 us
       after the step down (*Loop*, section Settling in mismatch). The
       ``envelope`` bench's 30 samples in ``.ci/run`` on a clean clone of 71512c8 (2026-12-24) settle every level within
       222.9 to 270.6 mV (row ``output_level_mc``) with a spread of 0.68 to
       0.82 dB.
   * - 21
     - The offset loop's corner passes 100 kHz at ff.
     - Given in the review.
     - medium
     - No offset loop is built, so no fallback loop is sized.
     - None needed while no offset loop exists.
   * - 22
     - The correction's common mode is vcm, not the input's.
     - Given in the review.
     - low
     - No offset loop is built.
     - None needed while no offset loop exists.
   * - 23
     - A half-period envelope cannot settle when the output carries DC.
     - Given in the review.
     - medium
     - Every envelope of the loop is half the peak-to-peak of outp - outn in
       each carrier period.
     - Run exists. ``groundwork_agc.measure.envelope`` is tested with 50 mV of
       DC of either sign, which leaves the envelope within 0.1 %, and with a
       rising and a falling ramp (``tests/test_envelope.py``).
       ``tests/test_step.py`` repeats the step figures with DC on the output.
       The ``step`` bench reads every phase this way (*Loop*). In its run on
       the 30 fixed seeds at tt (e315bd5, 2026-12-24) the output carries up
       to 195 mV of DC, and every phase of every sample settles.

Review of the release 0.3 plan
------------------------------

The plan for laying out the loop was read by one reviewer, who ran nothing,
and its findings are listed in *Design review of the architecture*, section
Fourth round: the loop laid out. Findings 24 and 25 concern the layout and its
sign-off time, which later steps of the release build, so their rows name the
step of *Order of work for release 0.3* that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 20 28 7 23 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 24
     - The 90 core-minute budget is out of reach with the stated levers.
     - Given in the review.
     - high
     - The bench forms and the device count are set from measured run times.
     - Open. The extracted ``vga_stage`` runs 1.10 times as long as its
       schematic. ``.ci/run`` took 73.7 core-minutes with three blocks
       extracted and 86.4 with the whole VGA, so ``miss:agc_signoff_time``
       stands again with the CI core-minutes of each change (*Benches*,
       sections Run time after extraction and The budget).
   * - 25
     - A MiM array over devices breaks capm.10, which sign-off does not see.
     - Given in the review.
     - high
     - No MiM array over devices; the block structure check fails on a diff,
       tap, poly, li1, metal1 or nwell edge under capm.
     - Planned. Step 3 adds the block structure check with a case that places
       such an edge under a MiM unit, and step 5 places the arrays beside the
       devices. No block has a layout yet.
   * - 26
     - The window of a VT row did not follow from any failing row.
     - Given in the review.
     - medium
     - No VT row unless a sweep of R_C shows a binding row failing.
     - Run exists. The R_C sweep at ss and ff through ``vga_ac`` and ``step``
       (*VGA*, section Sweep of R_C, 2026-12-24) finds no binding row failing
       from the built law (39 to 50 dB/V) to the short (145 to 156 dB/V), so
       no VT row is set and the short's miss stands as out of reach.
   * - 27
     - Two failing fault entries would have been swapped for passing ones.
     - Given in the review.
     - medium
     - Both entries stay with their misses; a new row gets a second named
       entry.
     - Run exists. ``open_integrator_net`` still names ``settled_spread`` and
       does not catch, and ``open_integrator_net_residue`` names
       ``envelope_residue`` with the same patch and caught at tt, ss, ff and
       sf (``signoff run signoff/agc.toml``, 2026-12-24); since the output
       stage's resistors were shortened it catches nowhere, and both entries
       stay listed (*Loop*). ``shorted_degeneration`` keeps its entry and its
       miss.
   * - 28
     - An unsettled mismatch sample would pass unnoticed.
     - Given in the review.
     - low
     - The row ``envelope_residue_mc`` holds the residue in each of the 30
       samples, on the runs of ``settled_spread_mc``.
     - Run exists. The greatest residue over the 30 samples is 0.0031 dB
       against 0.02 dB (*Loop*, section One reference current).
   * - 29
     - The VGA's bandwidth row was judged without the detector on its outputs.
     - 75.8 MHz at tt after extraction with it.
     - high
     - ``vga_ac`` carries the detector; shorter output load, followers beside
       their pins.
     - Run exists: 88.3 to 92.7 MHz (*VGA*).

Second review of the plan
-------------------------

A second reader went through *groundwork-agc architecture* together with the
specification. Nothing was simulated in that review, and each case below is a
hand argument until a bench settles it. Each case is kept as an open row until
the block it concerns is built and judged.

Case 1. The loop settles near three times its target level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 0
   :widths: 20 80

   * - Failing case
     - The target is 125 mV on each side. The reference replica is a DC
       follower, and a Vref of 125 mV moves its output by about 110 mV. With
       matched currents the detector gives about 25 mV at an amplitude of
       125 mV and 67 mV at 250 mV. The loop would then balance near 380 mV on
       each side, which is 760 mV differential where 250 mV is wanted. An input
       of 12.5 mV would need 35.6 dB to reach that level, and this gain lies
       inside the clamp. Since no row limits ``level_mv``, ``settled_spread``
       can still pass. A comparison offset of 10 mV moves the level by about
       33 mV and drops out of the spread.
   * - Status
     - The detector is built and its reference answers the case at five
       corners. The loop does not exist yet.
   * - Rule in the design
     - Vref is set from the simulated output of the detector at an amplitude
       of 125 mV. The project adds a row of its own that holds ``level_mv``
       near 250 mV differential at each corner and in each mismatch sample.
   * - Open row
     - ``agc:spec:output_level`` in the list of pending rows.
   * - Test or run
     - Run exists for the detector. In ``signoff run signoff/agc.toml`` of
       2026-12-23 (on the schematic) the reference of ``agc_peak`` stands
       -3.3 to +3.7 mV from the detector's mean output at 125 mV a side at
       five corners (``ref_error_mv`` of the ``pd_pole`` bench, row
       ``ref_error``), at a slope of 0.487 to 0.519 V/V, so the loop would
       balance within 7.1 mV a side of its target before mismatch. In
       ``.ci/run`` on a clean clone of 71512c8 (2026-12-24) the loop settles at 216.7 to 265.4 mV
       differential at five corners and 222.9 to 270.6 mV in 30 mismatch
       samples (``level_mv`` of the ``envelope`` bench, rows
       ``output_level`` and ``output_level_mc``), about 250 mV rather than
       twice it.

The shortest simulation that shows the case is one half-wave detector at tt,
with ideal sources, as in *The detector* of *groundwork-agc architecture*: a
follower W=10 L=0.5 with its gate at 2.3 V plus a 20 MHz carrier, 1 pF of hold
with a 2 uA sink, 60 kOhm to a zero-signal replica with a 2 uA sink, and a
reference replica whose gate sits 125 mV higher. The deck is
``benches/studies/detector_level.sp``, run with the tt models on 2026-12-23
(3 us, means over the last 1 us, drift under 0.011 mV between the last two
microseconds).

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - Hold less own replica (mV)
     - Hold less reference replica (mV)
     - Own replica rise (mV)
   * - 62.5
     - 7.2
     - -96.9
     - 2.7
   * - 125
     - 24.5
     - -72.1
     - 10.2
   * - 250
     - 67.1
     - -2.7
     - 37.0
   * - 312.5
     - 86.0
     - 37.4
     - 58.1
   * - 375
     - 101.0
     - 80.6
     - 86.4
   * - 500
     - 116.4
     - 174.7
     - 165.1

The reference replica rises by 106.8 mV at a Vref of 125 mV, and the detector
gives 24.5 mV at 125 mV and 67.1 mV at 250 mV, as the case says. The case holds
in direction and the loop would not regulate at 125 mV a side. Its figure
depends on what the integrator compares. Held against the detector output
alone, the balance lies near 410 mV a side. The integrator compares the hold
node with the reference replica's source, though, and that balance lies near
254 mV a side (0.51 V differential), about twice the target. A Vref of about
41 mV would put the balance at 125 mV in this arrangement, and the detector's
slope there is 0.47 V/V.

The run also shows a weakness that the case does not name. The discharge
resistor feeds current into its replica's sink (0.41 uA at 125 mV and 1.9 uA
at 500 mV of a 2 uA sink), so the replica's source rises with amplitude and is
no fixed level. Two detectors that share one 2 uA replica would draw more than
its sink at 250 mV, and that replica would cut off. The detector must give each
replica a sink well above the largest resistor current, or size the
reference from a replica loaded in the same way. This is listed as the open
row ``miss:peak_replica_loading`` until the detector is built and its
``pd_pole`` bench shows otherwise.
