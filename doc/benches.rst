=======
Benches
=======

This guide lists the benches of ``signoff/agc.toml``, how often one sign-off
runs each, and how long one run takes on one thread. You use it to see where the
sign-off's time goes and what a change to the loop or to a bench form costs.

What one sign-off runs
----------------------

``signoff run signoff/agc.toml`` runs each bench at the five corners, and the
rows with ``samples = 30`` run their bench 30 more times at tt with the kit's
mismatch models. Each planted fault runs the bench of the row it names again
at the five corners, in a copy of the project.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Runs in the spec check
     - Runs in the faults
   * - ``vga_stage``
     - ``agc_bias``, ``agc_vga_ctrl``, three ``agc_vga_stage``
     - 5
     - 0
   * - ``cm_loop``
     - ``agc_bias``, ``agc_vga_ctrl``, two ``agc_vga_stage``, one of them opened
     - 5
     - 0
   * - ``vga_ac``
     - ``agc_vga``, with ``agc_peak`` on its outputs
     - 5
     - 5 (``shorted_degeneration``)
   * - ``vga_offset``
     - ``agc_vga``
     - 30 samples
     - 0
   * - ``pd_pole``
     - ``agc_peak``
     - 5
     - 0
   * - ``offset``
     - ``agc_peak`` and ``agc_integrator``
     - 5 and 30 samples
     - 0
   * - ``clamp``
     - ``agc_integrator``
     - 5
     - 0
   * - ``step``
     - ``agc``
     - 5
     - 5 (``hold_cap_4x``)
   * - ``envelope``
     - ``agc``
     - 5 and 30 samples
     - 10 (the two open-net entries)
   * - ``thd``
     - ``agc``
     - 5
     - 0

Time of one run
---------------

Each bench's run folder at tt (for ``vga_offset``, sample 1) was copied and its
deck run again with ``ngspice -b``, one thread (``OMP_NUM_THREADS=1`` and the
project's ``.spiceinit`` with ``set num_threads=1`` and the HSPICE compatibility
that signoff uses), pinned to one core with ``taskset``, and timed with
``/usr/bin/time``. "Before" is the loop of 861d341 (2,610 MOSFETs), whose run
folders ``signoff sim signoff/agc.toml BENCH --corner tt --schematic`` made in
a worktree of that commit. "After" is the loop of 5439225 (1,796 MOSFETs), whose
run folders come from ``signoff run signoff/agc.toml`` on its tree. The two
runs of each bench ran at the same time on two cores of an 8-core machine with
nothing else of the project running, on 2026-12-24. The figures are user
seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
     - After / before
   * - ``vga_stage``
     - 53.4
     - 26.4
     - 0.49
   * - ``vga_ac``
     - 48.4
     - 22.1
     - 0.46
   * - ``vga_offset``
     - 6.6
     - 4.0
     - 0.60
   * - ``pd_pole``
     - 54.4
     - 54.7
     - 1.01
   * - ``offset``
     - 15.5
     - 11.3
     - 0.73
   * - ``clamp``
     - 6.2
     - 7.4
     - 1.19
   * - ``step``
     - 175.6
     - 121.4
     - 0.69
   * - ``envelope``
     - 113.3
     - 66.6
     - 0.59
   * - ``thd``
     - 48.3
     - 32.3
     - 0.67

One ``envelope`` run at tt, timed alone on an idle core with nothing else of
the project running, took 77.4 s of user time after the change and 133.1 s
before. Alone each took about 16 % longer than beside its twin, so allow that
much spread between timings of this table on this machine.

The benches of the VGA run in about half their time, because the VGA lost two
fifths of its MOSFETs. The detector's and the integrator's benches barely move,
because those blocks kept their count (the ``clamp`` bench is short enough that
its spread is its own). The loop's benches run in 0.59 to 0.69 of their time.

Weighted by the runs above, the ngspice runs of one spec check of
``signoff/agc.toml`` add up to 111 core-minutes before and 69 after, and those
of its faults to 38 and 23. The whole ``signoff run signoff/agc.toml`` took
184 core-minutes before (the run of a17ed61's tree, 10,873 s of user and 171 s
of system time) and 130 after (the run of 5439225's tree, 7,702 s of user and
125 s of system time), which adds the post scripts, the fault copies' builds
and signoff's own work. The ``envelope`` bench alone, 35 runs in the spec check
and 10 in the faults, is 54 % of the ngspice time after the change and 57 %
before.

Run time after extraction
-------------------------

Once every cell that a bench holds has a layout, signoff runs the bench on the
extracted netlists, which add the wiring capacitance (parasitics "c") to the
devices. The ``vga_stage`` bench is the first: ``agc_bias``, ``agc_vga_ctrl``
and ``agc_vga_stage`` are drawn, and its extracted cells hold 824 devices and
685 capacitors. Its run folder at tt from ``signoff run signoff/agc.toml`` on
the tree of ef84349 (extracted) and from ``signoff sim signoff/agc.toml
vga_stage --corner tt --schematic`` (schematic) were run again as above, one
after the other on the same core, four times each, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Netlist
     - User time of four runs (s)
     - Mean (s)
   * - schematic
     - 10.96, 12.37, 11.95, 13.08
     - 12.09
   * - extracted
     - 12.92, 13.83, 12.03, 14.59
     - 13.34

The extracted run takes 1.10 times as long as the schematic (1.01 to 1.18 for
the four pairs). Note that this machine is faster than the one of the table
above: the schematic run took 12.1 s here and 26.4 s there.

The budget
----------

The plan's budget for the whole ``.ci/run`` is 90 core-minutes, extraction
included (design review, finding 24). ``.ci/run`` on a clean clone of the
branch of this change at 90104d8 (2026-12-25) took 73.7
core-minutes (4,337 s of user and 85 s of system time, 959 s of wall time on
8 cores), with the three blocks above extracted. In that run the sign-off of
the loop took about 66 core-minutes, of which ngspice took all but about
1 minute. Read from the run folders of ``signoff run signoff/agc.toml`` on
the tree of ef84349, the runs split as follows:

.. list-table::
   :header-rows: 1

   * - Bench
     - Share of the loop's ngspice time
   * - ``envelope`` (35 runs, and 10 in the faults)
     - 56 %
   * - ``step`` (5 runs, and 5 in the faults)
     - 20 %
   * - ``vga_ac`` (5 runs, and 5 in the faults)
     - 8 %
   * - ``offset`` (35 runs)
     - 6 %
   * - the other five benches
     - 10 %

When every block is drawn, every bench runs extracted. At 1.10 times the
schematic's time, the loop's 65 core-minutes of ngspice grow by about
6.5 core-minutes, and ``.ci/run`` comes to about 80 core-minutes. The budget
therefore holds at the present count of 1,796 MOSFETs and with the present
bench forms, with about 10 core-minutes to spare, and the count target of
1,300 is not needed for time.

With the whole VGA drawn, ``.ci/run`` on a clean clone of 71a6019 took 86.4
core-minutes (5,081 s of user and 103 s of system time, 1,153 s of wall time
on 8 cores, 2026-12-25). Besides the extracted ``vga_ac`` and the 30 extracted
samples of ``vga_offset``, every fault copy now draws the five blocks again
before it runs. The projection above is therefore too low, and with the
detector, the integrator and the loop still to be extracted the budget is
expected to be missed (``miss:agc_signoff_time``).

With the ``cm_loop`` bench, the ``source_dc`` bench of the primitives and the
R_C fault drawn into the layout, ``.ci/run`` on a clean clone of 8798641 took
134.1 core-minutes (7,810 s of user and 237 s of system time, 1,747 s of wall
time on 8 cores, 2026-12-25, with nothing else running). That run was on
another machine than the one of 71a6019, and how much of the rise comes from
the machine and how much from the added benches and fault was not measured.
With the detector and the integrator drawn, ``.ci/run`` on a clean clone of
911806f took about 161.6 core-minutes (9,408 s of user and 285 s of system
time, 2,108 s of wall time, 2026-12-25, the machine otherwise idle).

The margin belongs to this machine. On the machine of the table above,
``.ci/run`` took 212 core-minutes on a clean clone of 861d341 and the loop's
sign-off 130 on the tree of 5439225, both before any extraction. A machine that runs the same deck 2.2
times slower, as the one of the table above did, would need about 176
core-minutes, and would meet 90 only with the loop's ngspice time cut to
about 33 core-minutes of this machine. Run time grows with the MOSFET count
to a power of about 1.2 (the loop's benches ran in 0.59 to 0.69 of their
time when the count fell from 2,610 to 1,796), so the count alone would have
to fall to about 940, under the 1,325 that the gate width allows. On such a
machine the bench forms must carry most of the cut: the ``envelope`` bench,
whose post script reads only the last 0.5 us of each 1.5 us level, is the
place to start. If ``parasitics`` must become "rc" for the VGA (the issue
after this one compares the two), the ratio above must be measured again.
