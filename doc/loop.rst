====
Loop
====

The loop (``agc``) closes the VGA on its own output. The detector turns the
amplitude of the VGA's two outputs into the mean of two hold nodes, the
integrator compares that mean with the detector's reference, and its output
current charges C_I, whose voltage is the VGA's control voltage. While the
detected level sits under the reference the integrator sources current into
``vctrl`` and the gain rises, and while it sits above, the gain falls. The loop
settles where the mean of the hold nodes meets the reference, at about 125 mV
a side (250 mV differential peak).

The block is a schematic until release 0.3. It holds three blocks and nothing
else, and every device in them is an instance of a primitive.

::

               +--------------------------------------------------+
               |                                                  |
    inp  ----->|  agc_vga  ----- outp, outn -----+----------------+----> outp, outn
    inn  ----->|     ^                           |                |
               |     | vctrl                     v                |
               |     |                       agc_peak             |
               |     |                       | hp, hn, ref        |
               |     |                       v                    |
               |     +------------------ agc_integrator           |
               |                         (C_I and clamp)          |
               +--------------------------------------------------+

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``inp``, ``inn``
     - input, at 1.65 V common mode, 12.5 to 200 mV differential peak. The
       loop's rows are specified with a 20 MHz carrier. A lower carrier raises
       the settled level, because the hold nodes droop between peaks, so the
       settled spread grows and ``settled_spread`` can fail at a carrier of a
       few MHz; at 1 MHz the loop does not regulate (section THD at 1 MHz).
   * - ``outp``, ``outn``
     - output, about 2.93 V common mode at tt, 0.5 pF on each side
   * - ``vctrl``
     - the control voltage on C_I, brought out for a bench to watch or preset
   * - ``iref``
     - 10 uA, the loop's one reference current
   * - ``vdd``, ``vss``
     - supply

The VGA's bias block takes the reference and sources the detector's 30 uA and
the integrator's 40 uA from branches of its own (*VGA*, section Bias). The
detector's and the integrator's own benches still feed their ``ib`` directly.

Loop dynamics
-------------

The loop's time constant is tau_L = VT C_I / (gm_I V_det), where V_det is the
detector's slope times the settled amplitude a side. At tt, VT is 0.1986 V
(``vga_ac``), C_I is 3.68 pF (``mim_array_i``), gm_I is 106.7 uS (``clamp``
bench) and V_det is 0.506 V/V times 115 mV, so tau_L is 117 ns. The detector's
pole gives tau_d = 19.6 ns (``pd_pole``), and the damping
0.5 sqrt(tau_L / tau_d) is 1.2.

After a step up by ten the output clips at the top of the VGA's swing for the
first carrier period, and the clipped output charges both hold nodes far above
the reference. Their 5 uA sinks discharge them at about 2 V/us, and while they
are still high the integrator keeps pulling ``vctrl`` down at its largest
current. At tt, ``vctrl`` falls to 1.16 V before it turns back to its final
1.46 V, and the output drops to about 37 mV before it rises to its final
level. This slew sets the settling after a step up. The loop model, fed with
the loop's own figures and the integrator's 40 uA current limits, gives
0.161 us at k = 9 at tt against the 0.539 us of the step bench, because its
detector is a linear pole of 19.6 ns that lets the hold nodes fall as fast as
the output (*Loop model*, section Predicting the transistor loop). The
difference is an open row (``miss:model_step_up``), and
``tests/test_predict.py`` keeps the comparison at tt as an expected failure.

After a step down by ten the error is small and the integrator is not slewing,
so the output returns at the loop's small-signal rate. There the model comes
within 0.5 to 10.9% of the step bench at the five corners.

The output clamp
----------------

The integrator's clamp keeps ``vctrl`` from winding up past the control range
when there is no signal, and from falling far below it when the output clips.
The ``clamp`` bench finds where it holds the integrator's current with the hold
nodes 40 mV under the reference (``clamp_high_v``) and 300 mV over it
(``clamp_low_v``). The rows ``clamp_high`` (2.15 to 2.5 V) and ``clamp_low``
(0.6 to 1.15 V) hold them. See *Integrator*, section The output clamp.

The step bench
--------------

The ``step`` bench drives ``inp`` and ``inn`` in antiphase with a 20 MHz
carrier at 1.65 V common mode, with 0.5 pF on each output and the 10 uA
reference from an ideal source. Each step falls on a zero crossing of the carrier.
Two transients run, one after the other, with a maximum time step of 1 ns.

.. list-table::
   :header-rows: 1

   * - Phase
     - Run
     - Time (us)
     - Amplitude a side (mV)
     - Start
   * - ``start_low``
     - first
     - 0 to 1.5
     - 10
     - ``vctrl`` at 0 V
   * - ``up``
     - first
     - 1.5 to 3
     - 100 (k = 9)
     - settled
   * - ``down``
     - first
     - 3 to 5
     - 10 (k = -0.9)
     - settled
   * - ``start_high``
     - second
     - 0 to 2
     - 100
     - ``vctrl`` at vdd

The start of each run comes from ``.ic`` on ``vctrl``, and the second run
changes it with ``alterparam``. The post script ``groundwork_agc.measure.step``
takes the output envelope as half the peak-to-peak of outp - outn in each
carrier period, so a DC offset on the output cancels (design review,
finding 23). The peak and the trough of each period are refined by a parabola
through the three samples around them. A phase's final level is the mean
envelope over its last five periods, and the five periods before them must
agree within 0.2 %, or the phase has not settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_us``
     - after the step up, the last entry into the final level
       +/- 1 % of k times it (the step form (16) of the reference paper)
   * - ``settle_strict_us``
     - after the step up, the last entry into the final level +/- 1 %
   * - ``settle_down_us``
     - after the step down, the last entry into the final level +/- 1 % of
       abs(k) times it, which is 0.9 %
   * - ``startup_low_us``, ``startup_high_us``
     - from time zero, the last entry into the final level +/- 1 %
   * - ``startup_us``
     - the worse of the two starts
   * - ``level_PHASE_mv``, ``vctrl_PHASE_v``, ``dc_PHASE_mv``
     - the final envelope (differential peak), ``vctrl`` and the output's DC
       (mean of outp - outn) of each phase

A phase that has not settled prints its length in place of its settling figure,
with a note that says so. A missing, garbled or short waveform stops the post
script with an error.

As a check on the envelope, the final level of the step down at tt was taken a
second way from the same waveform (``step.dat`` of the tt run on
e315bd5, ``signoff run signoff/agc.toml`` of 2026-12-24): the mean over the phase's last 20
periods of each period's largest less least sample, over two, is 253.32 mV,
against the post script's 253.69 mV over the last five periods. The difference is the
phase's tail in the earlier periods and the parabola's refinement of the peaks.

Figures
-------

The figures come from ``signoff run signoff/agc.toml`` on the tree of d0a706a
(2026-12-25), on the schematic, and are the loop's current ones; the tables of
the sections One reference current and Transistor count record earlier trees.
The row ``settling`` holds ``settle_us`` at 1 us. The other three rows are
stretch rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us, at most 1
     - settle_strict_us
     - settle_down_us
     - startup_us (low, high)
     - Level at 20, 200 mV in (mV)
     - vctrl at 20, 200 mV in (V)
   * - tt
     - 0.427
     - 0.540
     - 0.618
     - 0.742 (0.250, 0.742)
     - 253.0, 230.4
     - 1.865, 1.488
   * - ss
     - 0.437
     - 0.599
     - 0.785
     - 0.785 (0.590, 0.785)
     - 264.7, 243.8
     - 1.907, 1.481
   * - ff
     - 0.430
     - 0.504
     - 0.468
     - 0.669 (0.475, 0.669)
     - 239.6, 216.4
     - 1.826, 1.499
   * - sf
     - 0.462
     - 0.569
     - 0.621
     - 0.769 (0.356, 0.769)
     - 251.7, 229.5
     - 1.857, 1.480
   * - fs
     - 0.405
     - 0.516
     - 0.610
     - 0.717 (0.473, 0.717)
     - 253.2, 231.3
     - 1.875, 1.498

``settle_us`` holds with 0.54 us of margin at sf, its worst corner, and every
stretch row holds at every corner. With C_I of 4.78 pF, the first size, the
step down took 1.10 us at ss and the worst of 30 mismatch samples 1.02 us, and
C_I was made smaller for it (see Settling in mismatch). Every settled level lies
inside the 200 to 315 mV of the ``output_level`` row.

The start from 0 V is fast at ff and sf, because the low clamp's followers
carry ``vctrl`` past their own level in the first 30 ns. Their gate ``gl`` is a
divider node of about 200 kOhm, and the followers' gate capacitance pulls it up
with their sources. The start from vdd takes longer at every corner, because
the clipped output charges the hold nodes as after a step up.

.. image:: loop_envelope.svg

.. image:: loop_vctrl.svg

``doc/loop_envelope.svg`` and ``doc/loop_vctrl.svg`` show the envelope per
carrier period and ``vctrl`` around the step up at 1.5 us and the step down at
3 us at tt. The envelope is drawn up to 1 V, and the first periods after the
step up lie above it. You regenerate both from the last ``signoff run
signoff/agc.toml`` with ``make loop-plot``.

Settling in mismatch
--------------------

The settling rows are judged without mismatch. The ``step`` bench was also run
on the 30 fixed seeds at tt (``signoff sim signoff/agc.toml step --schematic
--samples 30`` on e315bd5, 2026-12-24, outside CI, 132 core-minutes of user
time).

.. list-table::
   :header-rows: 1

   * - Figure (us)
     - Least
     - Median
     - Greatest (sample)
     - Sigma
   * - ``settle_us``
     - 0.397
     - 0.484
     - 0.621 (14)
     - 0.069
   * - ``settle_strict_us``
     - 0.494
     - 0.575
     - 0.746 (14)
     - 0.074
   * - ``settle_down_us``
     - 0.534
     - 0.627
     - 0.767 (29)
     - 0.048
   * - ``startup_us``
     - 0.748
     - 0.820
     - 0.902 (12)
     - 0.044

No sample passes 1 us. Sample 14, the slowest after the step up, carries
-126 mV of differential DC on the output at the 20 mV input and -44 mV at
200 mV, and settles at 245.8 and 225.5 mV. Over the 30 samples the output's DC
reaches -178 to +195 mV at 20 mV in and -55 to +80 mV at 200 mV in, and the
settled levels lie within 243 to 272 mV and 223 to 247 mV. The envelope per
carrier period reads the amplitude alone whatever the DC (design review,
finding 23).

The first run of the same 30 seeds, with C_I of 4.78 pF (2026-12-24, on
b0eb5c4), took 1.02 us after the step down in sample 29 (0.72 to 1.02 us over
the samples, median 0.85 us), and the ss corner 1.10 us. C_I was made a
quarter smaller for it, which shortens the small-signal tail after the step
down, and sample 29 now takes 0.767 us. The hold-capacitor fault is still
caught at every corner.

Settled level
-------------

The ``envelope`` bench drives the loop with a 20 MHz carrier that steps through
12.5, 50 and 200 mV differential peak, 1.5 us each, every step at a zero
crossing, with ``vctrl`` preset to 1.93 V by ``.ic``, near where 12.5 mV settles
at tt. The post script ``groundwork_agc.measure.levels`` takes each level's
settled output as the mean envelope per carrier period over its last ten
periods. It prints ``level_mv`` for each level, ``spread_db`` (highest less
lowest level), ``idd_ma``, the greatest of the supply current's means over the
same windows, bias currents included, and ``residue_db``. The residue is the
change in dB between the mean envelope of a level's last five periods and the
mean of the five before, and ``residue_db`` is its greatest magnitude over the
levels. The rows ``envelope_residue`` and ``envelope_residue_mc`` hold it at
0.02 dB or less at five corners and in the 30 samples, so that the level and
spread rows judge a loop that has settled. A level that is too short for ten
periods, a garbled schedule or waveform, and a level with no output still stop
the post script with an error. ``tests/test_levels.py`` compares the residue
with a hand figure on a carrier whose amplitude steps by 1 % at a zero crossing
(0.0864 dB). The window is
ten periods, not the twenty of the plan, because after a step up by four the
loop takes up to 0.9 us at ss to come within 0.1 % of its level.

The figures come from ``signoff run signoff/agc.toml`` in ``.ci/run`` on a clean
clone of 71512c8 (2026-12-24), on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level at 12.5, 50, 200 mV (mV), 200 to 315
     - spread_db, at most 2
     - idd_ma, at most 3
     - thd_db (stretch, at most -30)
   * - tt
     - 253.1, 251.5, 231.0
     - 0.795
     - 2.228
     - -11.26
   * - ss
     - 265.4, 264.1, 246.6
     - 0.638
     - 2.114
     - -10.87
   * - ff
     - 239.6, 238.1, 216.7
     - 0.871
     - 2.391
     - -11.53
   * - sf
     - 252.2, 250.9, 230.4
     - 0.788
     - 2.326
     - -11.89
   * - fs
     - 253.7, 252.1, 233.5
     - 0.718
     - 2.138
     - -10.80

The level falls by about 0.8 dB from the smallest input to the largest, because
the detector's slope and the followers' law change with the amplitude at the
VGA's output. Every level lies inside the window of the row ``output_level``.

.. image:: loop_levels.svg

``doc/loop_levels.svg`` shows the settled level against the input level at the
five corners. You regenerate it, with the histogram below, from the last
``signoff run signoff/agc.toml`` with ``make level-plot``.

The long form (``benches/envelope_long.sp``, run at tt with the project's
runner on 2026-12-24 outside CI) steps through nine levels a factor of sqrt(2)
apart, 2.5 us each. It gives a spread of 0.821 dB, levels from 231.0 to
253.9 mV, and a move of under 0.001 dB in every level between the ten periods
that end 1.5 us into it and the ten that end 2.5 us into it, so the short form's
1.5 us suffices. The time step was checked at tt on the short form: 1 ns gives
a spread of 0.795 dB against 0.751 dB at 0.5 ns and 0.756 dB at 0.25 ns, and
2 ns gives 0.728 dB. The 1 ns step lies 0.039 dB from the 0.25 ns run and the
0.5 ns step 0.005 dB, both under 0.05 dB, so the bench keeps 1 ns (scratch runs
of ``benches/envelope.sp`` with the project's runner, 2026-12-24; the 0.25 ns
run took 487 s on one thread, the 0.5 ns run 239 s).

The supply current at tt, 2.228 mA, agrees with the blocks' own benches: the
VGA draws 1.951 to 1.960 mA (``vga_ac``, iref included), the detector
0.165 mA (``pd_pole``, ``ib`` included) and the integrator 0.104 mA (``clamp``),
2.22 to 2.23 mA together.

Spread in mismatch
~~~~~~~~~~~~~~~~~~

The rows ``settled_spread_mc`` and ``output_level_mc`` read the same 30
mismatch samples of the ``envelope`` bench at tt, so signoff runs them once.
Over the 30 samples the spread lies between 0.681 and 0.823 dB (median 0.766,
sigma 0.037), the worst being sample 25, and the settled levels between
222.9 mV (sample 3) and 270.6 mV (sample 26).

.. image:: loop_spread_mc.svg

THD at 1 MHz
~~~~~~~~~~~~

The ``thd`` bench drives the loop with a 1 MHz carrier of 50 mV differential
peak, ``vctrl`` preset to 1.66 V, for 8 us at a 5 ns step, and
``groundwork_agc.measure.thd`` takes the second to ninth harmonics of
outp - outn over the last four carrier periods, after a check that the
envelope moves by under 0.5 % across them. At 1 MHz the hold nodes droop
between peaks 1 us apart, so the loop settles with the output near 0.9 V
differential peak,
where the output stage compresses, and the third harmonic dominates (-13.5 to
-14.9 dB, the second under -63 dB). ``thd_db`` is -10.8 to -11.9 dB against the
stretch row's -30 dB, as the plan expected (design review, finding 11). On the
tree that lowers the integrator's NMOS cascode bias to 0.24 V above its line
and reorders the sources of four or more units a side it is -10.0 to -10.4 dB
(``signoff run signoff/agc.toml``, 2026-12-25; which change moved it was not
traced); the
ping-pong hold is the open study ``later:study:ping_pong_hold``.
``tests/test_thd.py`` checks the FFT on a sine with a known second and third
harmonic (-39.03 dB by hand, -39.03 dB measured).

Planted faults
--------------

``tests/faults/hold_cap_4x.patch`` puts three more MiM arrays beside each hold
capacitor. The detector's pole falls to a quarter, the loop rings after the step
up, and at every corner its envelope still moves by 0.65 to 12.2 % between the
last two groups of five periods of the 1.5 us phase, so ``settle_us`` prints
1.5 us and the row ``settling`` fails (``signoff run signoff/agc.toml`` on e315bd5, 2026-12-24). The
smallest drift, 0.65 % at ff, is about three times the 0.2 % that ends a
phase. The entry catches the fault at every corner. A scratch run of the
same patch at tt, with the first C_I of 4.78 pF, showed ``vctrl`` falling to
the low clamp at 0.84 V after the step up.

``tests/faults/open_integrator_net.patch`` cuts the output of the half that
compares ``hp`` from ``vctrl``. Only the half of ``hn`` then drives C_I, with half
the transconductance and half the largest current. In a scratch run of the step
bench at tt (2026-12-24, first C_I), ``settle_us`` falls from 0.62 to 0.26 us, because the
smaller current no longer drives ``vctrl`` far past its final value, while the
step down and the start from 0 V do not settle within their phases. Those two
are a stretch row and a row without a limit, which a fault entry cannot name.
The entry therefore names ``settled_spread``, as the plan does. Through the
``envelope`` bench the loop still reaches every level, with a spread of 0.63
to 0.90 dB against 0.64 to 0.87 dB clean, so that entry does not catch it
(``agc:faults:open_integrator_net``). A second entry with the same patch,
``open_integrator_net_residue``, names ``envelope_residue``, which reports a
level still moving at the end of its 1.5 us. It no longer catches the fault:
the open net's levels now settle within the row at every corner
(``agc:faults:open_integrator_net_residue``).

.. list-table:: residue_db of the envelope bench, clean and with the open net (dB)
   :header-rows: 1

   * - Corner
     - Clean
     - Open net
   * - tt
     - 0.0001
     - 0.0026
   * - ss
     - 0.0005
     - 0.0163
   * - ff
     - 0.00004
     - 0.0018
   * - sf
     - 0.0001
     - 0.0031
   * - fs
     - 0.0003
     - 0.0046

The figures come from ``signoff run signoff/agc.toml`` on the tree that
shortens the output stage's resistors (2026-12-25), on the schematic. On that
tree the step bench with the open net (``signoff sim signoff/agc.toml step
--schematic`` in a patched copy) gives ``settle_us`` of 0.17 to 0.37 us, and
``settle_down_us`` of 1.06 to 2.0 us at every corner, which only the stretch
row ``settling_down`` judges.

Running the bench
-----------------

You run the bench at one corner with ``signoff sim signoff/agc.toml step
--corner tt --schematic``. On one thread each corner takes about 180 s, and a
corner of the hold-capacitor fault about 220 s, because the ringing loop takes
shorter time steps. With the ``envelope`` and ``thd`` benches and the 30
mismatch samples of the envelope, the whole ``signoff run signoff/agc.toml``
took 131 core-minutes of user and system time (24.6 minutes of wall time on 8
cores, with other runs beside it, on a clone of 216deea, 2026-12-24). The
whole ``.ci/run`` on a clean clone of 9cbbe4d took 134 core-minutes and
1505 s of wall time on 8 cores, of which the agc run's spec check took 716 s
and its three faults 466 s. This is over the 45 core-minutes of the plan, and
about 70 minutes on 2 cores (``miss:agc_signoff_time``). After the change to
one reference current and the second open-net entry, ``.ci/run`` on a clean
clone of 411cb58 took 178 core-minutes and 2022 s of wall time on 8 cores,
with up to three runs of another study beside it, of which the agc run's spec
check took 940 s and its four faults 564 s. On a faster machine, with
``agc_bias``, ``agc_vga_ctrl`` and ``agc_vga_stage`` drawn and extracted,
``.ci/run`` took 73.7 core-minutes (a clean clone of 90104d8, 2026-12-25),
under the 90 of the plan. With the whole VGA drawn it took 86.4 core-minutes
(a clean clone of 71a6019), and ``miss:agc_signoff_time`` stands again
(*Benches*, section The budget).

A scratch run at tt compared maximum time steps of 0.5, 1 and 2 ns over the
step up. The envelope at 1 ns stays within 0.5 mV of the one at 0.5 ns and the
settled level agrees to 0.1 mV, while 2 ns moves the envelope by up to 3 mV
during the recovery. The bench keeps 1 ns, which took 80 s for 1.5 us on one
thread against 114 to 137 s at 0.5 ns.

One reference current
---------------------

The loop takes one reference current, and the VGA's bias block sources the
detector's 30 uA and the integrator's 40 uA from branches of its own (*VGA*,
section Bias). Every row was run again after that change, with
``signoff run signoff/agc.toml`` on the schematic (2026-12-24, on the tree of
a17ed61 before it was committed), and every binding row held. The table
records that tree and is superseded; section Figures gives the current
settling figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us, at most 1
     - spread_db, at most 2
     - Levels (mV), 200 to 315
     - idd_ma, at most 3
     - residue_db, at most 0.02
   * - tt
     - 0.540
     - 0.794
     - 231.2 to 253.3
     - 2.280
     - 0.0001
   * - ss
     - 0.587
     - 0.637
     - 246.8 to 265.6
     - 2.165
     - 0.0035
   * - ff
     - 0.441
     - 0.871
     - 216.9 to 239.8
     - 2.443
     - 0.0001
   * - sf
     - 0.485
     - 0.788
     - 230.5 to 252.4
     - 2.378
     - 0.0002
   * - fs
     - 0.497
     - 0.718
     - 233.7 to 253.9
     - 2.190
     - 0.0003

In the 30 mismatch samples the spread lies between 0.661 and 0.821 dB (sample
26), the settled levels between 212.5 mV (sample 14) and 281.1 mV, and the
residue under 0.0031 dB. The supply current is about 50 uA above the loop with
three bias inputs, because the head carries a 40 uA line of its own.

The levels in mismatch spread wider than before, 212.5 to 281.1 mV against
222.9 to 270.6 mV in the run of 71512c8. Two causes add up. The samples are
new draws, because the kit's mismatch is drawn device by device in netlist
order and the bias block now holds devices ahead of the rest (the VGA's offset
sigma moved from 4.42 to 4.82 mV though its stages are unchanged). The
detector's bias also carries mismatch now. In 30 samples of ``agc_bias`` alone
at tt (an operating point with the project's runner and the kit's mismatch
models, seeds 1 to 30, 2026-12-24), its outputs to the detector and the
integrator have a sigma of 4.45 % and 4.07 %, and each stage's 10 uA one of
7.2 %. The detector's reference
offset V_R is drawn from its ``ib``, so the settled level follows that current.
Raising ``ib`` of the detector by 5 % at tt lifts the level at 12.5 mV from
253.1 to 261.9 mV, while 5 % more into the integrator moves it by under
0.1 mV (scratch runs of ``benches/envelope.sp`` with the two currents fed from
ideal sources, 2026-12-24). The detector's branch therefore adds about 8 mV of
sigma to the level, against 11.4 mV of sigma over the 30 samples at 12.5 mV.
The worst sample keeps 12.5 mV of margin to the row ``output_level_mc``.

Transistor count
----------------

Every gate line of the loop now has one reference (*VGA*, sections Bias,
Control generator and Stage; *Primitives*, section Current source), and the
stages, the control generator, the detector and the integrator take
output-only sources on those lines, with fingers of up to 10 um. You count the
MOSFETs of the built netlist with
``.venv/bin/python -m groundwork_agc.measure.count build/netlists/agc.spice``,
and ``tests/test_count.py`` holds the loop at the count below. The "before"
column is the same command on the netlist of 861d341.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
   * - ``agc_vga_stage`` (each of three)
     - 488
     - 222
   * - ``agc_vga_ctrl``
     - 242
     - 334
   * - ``agc_bias``
     - 288
     - 184
   * - ``agc_vga_out``
     - 20
     - 20
   * - ``agc_vga``
     - 2,014
     - 1,204
   * - ``agc_peak``
     - 380
     - 376
   * - ``agc_integrator``
     - 216
     - 216
   * - ``agc``
     - 2,610
     - 1,796

The architecture has withdrawn its first target of 1,300 and holds the loop at
1,796, which ``tests/test_count.py`` enforces by failing on one MOSFET more. The
count follows the gate width that the rows need. The loop's devices, dummies
left out, have 13,250 um of gate width, of which the VGA has 8,490 um, so even
with every finger 10 um wide and no dummies the loop would hold 1,325 MOSFETs,
and each row of devices adds two dummies. Below that, width must go: the
tails' widths set the stages' headroom (section Cascode headroom of the VGA
guide) and the long sources' areas the comparison offset (*Integrator*). The
one lever that keeps every area is the current of the tail lines: with the
control generator copying each drain current 1:2 instead of 1:4, the references
of ``vtp`` and ``vtn`` and the two PMOS mirrors would shrink by about 84 MOSFETs
and 123 uA, and the lines' poles would fall by half. That was not tried.

Every row was run again on the schematic, at five corners and in 30 samples,
with ``signoff run signoff/agc.toml`` on the tree of 5439225 before it was
committed (2026-12-24, 128 core-minutes of user and 2 of system time and 19.9
minutes of wall time on 8 cores). "Before" is ``.ci/run`` on a clean clone of
861d341. Every binding row held. The table records those two trees and is
superseded; section Figures gives the current settling figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Before, least to greatest
     - After, least to greatest
   * - ``vga_bandwidth``
     - MHz
     - 102.9 to 114.2
     - 102.4 to 114.6
   * - ``gain_range``
     - dB
     - 38.15 to 45.95
     - 38.38 to 45.94
   * - ``db_linearity``
     - dB
     - 0.3375 to 0.3926
     - 0.3424 to 0.3777
   * - ``vt_fit``
     - V
     - 0.1734 to 0.2231
     - 0.1723 to 0.2205
   * - ``settled_spread``
     - dB
     - 0.6374 to 0.8706
     - 0.681 to 0.8381
   * - ``settled_spread_mc``
     - dB
     - 0.6606 to 0.8206
     - 0.6443 to 0.7983
   * - ``settling``
     - us
     - 0.4408 to 0.5866
     - 0.5924 to 0.6853
   * - ``supply_current``
     - mA
     - 2.165 to 2.443
     - 2.006 to 2.246
   * - ``settling_down``
     - us
     - 0.4948 to 0.8206
     - 0.4766 to 0.8129
   * - ``settling_strict``
     - us
     - 0.5098 to 0.7523
     - 0.6966 to 0.8051
   * - ``startup``
     - us
     - 0.7586 to 0.8999
     - 0.8019 to 0.985
   * - ``pd_pole``
     - MHz
     - 7.309 to 8.763
     - 7.309 to 8.762
   * - ``thd_1mhz``
     - dB
     - -11.87 to -10.79
     - -11.37 to -10.74
   * - ``vga_stage_range``
     - dB
     - 12.72 to 15.37
     - 12.81 to 15.33
   * - ``vga_stage_clamp``
     - (none)
     - 0.6884 to 0.6911
     - 0.6851 to 0.6866
   * - ``vga_span_low``
     - dB
     - -10.14 to -6.574
     - -10.65 to -6.883
   * - ``vga_span_high``
     - dB
     - 31.57 to 35.81
     - 31.5 to 35.29
   * - ``vga_offset``
     - mV
     - 4.815 to 4.815
     - 3.641 to 3.641
   * - ``ref_error``
     - mV
     - -3.32 to 3.682
     - -3.32 to 3.682
   * - ``replica_move``
     - mV
     - 1.22 to 1.427
     - 1.22 to 1.427
   * - ``integrator_split``
     - mV
     - 0.1747 to 0.2209
     - 0.1747 to 0.2209
   * - ``comparison_offset``
     - mV
     - 1.879 to 1.879
     - 2.316 to 2.316
   * - ``clamp_high``
     - V
     - 2.289 to 2.306
     - 2.289 to 2.306
   * - ``clamp_low``
     - V
     - 0.8055 to 0.9238
     - 0.8055 to 0.9238
   * - ``output_level``
     - mV
     - 216.9 to 265.6
     - 217.9 to 266.1
   * - ``output_level_mc``
     - mV
     - 212.5 to 281.1
     - 206.7 to 266.9
   * - ``envelope_residue``
     - dB
     - 7.141e-05 to 0.003472
     - 6.532e-05 to 0.004412
   * - ``envelope_residue_mc``
     - dB
     - 7.726e-05 to 0.003008
     - 7.736e-05 to 0.001655
   * - ``integrator_current``
     - uA
     - 103.5 to 104.7
     - 103.5 to 104.7

The rows that moved the wrong way:

- ``settling`` rose from 0.441 to 0.587 us to 0.592 to 0.685 us (sf now the
  worst, 0.200 us longer than before), ``settling_strict`` from 0.752 to
  0.805 us at ss, and the stretch row ``startup`` from 0.900 to 0.985 us. After
  the step up, Vctrl now undershoots further before it climbs back at the
  integrator's rate: at ff to 1.00 V against 1.22 V before. The smaller
  common-mode amplifier accounts for part of it. With ``diff_pair_l`` in each
  stage, as before, the step bench gives 0.497 us at ff (undershoot to 1.16 V)
  but 0.680 us at ss, against 0.636 us with ``diff_pair_s``. With a ``vpf``
  reference and its copies in each stage instead of one shared line, ff gives
  0.622 us against 0.623 us, so the shared line is not the cause. These three
  are scratch runs of ``signoff sim signoff/agc.toml step --schematic`` in
  copies of 5439225's tree with the change named, 2026-12-24. The rest of the
  change at ff, 0.441 to 0.497 us, is not pinned down.
- ``output_level_mc``: the least level in the 30 samples fell from 212.5 to
  206.7 mV (sample 14 in both), 6.7 mV inside the row. ``comparison_offset``
  rose from 1.88 to 2.32 mV of sigma. The detector's sinks and the integrator's
  tails are now copies of one reference per line in another cell, where each
  mirror brought its own reference side in common centroid before; that this is
  the cause was not checked by a run with mismatch in one cell at a time. The
  bias branches changed little: in 30 samples of ``agc_bias`` alone at tt
  (seeds 1 to 30, the method of section One reference current, on the tree of
  5439225), the detector's and the integrator's currents have a sigma of
  3.94 % and 4.21 %, against 4.45 % and 4.07 % before.
- ``envelope_residue`` at ss rose from 0.0035 to 0.0044 dB, and the least
  ``vga_bandwidth`` fell from 102.9 to 102.4 MHz at ss; both stay far inside
  their rows.

The study of crossed corners was run again with ``make crossings`` on
3f73df3, whose one uncommitted change was to the README (*Crossed corners*).
Its one miss stays: at ``ff_cold`` the least level is 191.5 mV against 190.5 mV
before. Its ``settle_us`` lies between 0.543 and 0.763 us, against 0.464 to
0.724 us before.

``vga_offset`` fell from 4.82 to 3.64 mV of sigma, because each stage's two
tails and its two fixed loads are now one common-centroid source each, and the
supply current from 2.165 to 2.443 mA to 2.006 to 2.246 mA. The detector's,
the integrator's and the clamp's benches feed their blocks' ``ib`` directly and
give the same figures as before to the last printed digit.

Open points
-----------

- The loop model does not predict the settling after a step up within a factor
  of 2 (``miss:model_step_up``).
- The open-net fault flips no binding row: neither ``settled_spread`` nor
  ``envelope_residue`` catches it (``agc:faults:open_integrator_net`` and
  ``agc:faults:open_integrator_net_residue``).
- The detector's bias branch adds about 8 mV of sigma to the settled level
  (section One reference current).
- The loop's settling after the step up lost 0.1 to 0.2 us to the shared lines
  and the smaller common-mode amplifiers (section Transistor count).
- THD at 1 MHz misses its stretch row (``miss:thd_1mhz``).
