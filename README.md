# groundwork-agc

groundwork-agc is a Python library of parameterised SKY130 layout primitives, and a fast linear-in-dB automatic gain control loop built from them. The loop (a variable-gain amplifier, a peak detector and a gm-C integrator against a reference) sits behind a photodiode front end on a 3.3 V receiver. The primitives are drawn in Magic from Python, their netlists come from Jinja2 templates, and every cell is judged by the sign-off command `signoff`.

## Setting up and checking

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | creates `.venv` with the pinned Python packages, then builds every layout (`build/mag`, `build/gds`) and netlist (`build/netlists`) from source, and the model report |
| `make model` | solves the loop model, runs the B-source peer in ngspice and writes the settling table and plot of the paper's Fig. 5 (`doc/model_fig5.csv`, `doc/model_fig5.svg`, `doc/model_results.rst`) |
| `make model-vs-loop` | feeds the loop model with the VGA's fitted VT and alpha, the detector's pole and slope and the integrator's gm, capacitance and current limits at each corner of the last `signoff run signoff/agc.toml`, and writes its predicted settling beside the step bench's to `doc/model_vs_loop.rst` |
| `make step-long` | runs the long form of the step bench at tt outside CI (steps of k = 1, 3 and 30 and back, about 7 minutes on one thread) and writes `doc/step_long.csv`, which `make model-vs-loop` reads |
| `make blocks` | rebuilds the loop's block netlists, and the layouts of the blocks drawn so far, as a planted fault in a block template needs |
| `make block-area` | writes each drawn block's area and wiring capacitance from the last `signoff run signoff/agc.toml`, beside the sum of its primitives drawn alone with their rings (`doc/block_area.csv`) |
| `make block-pictures` | draws each drawn block from `build/gds` into `doc/NAME.png` for the layout guide |
| `make vga-plot` | writes the VGA's gain against Vctrl at the five corners (`doc/vga_gain.svg`, `doc/vga_gain.csv`) from the last `signoff run signoff/agc.toml` |
| `make pd-plot` | writes the peak detector's hold nodes around its step up and its 10 % drop at tt (`doc/peak_hold.svg`) from the last `signoff run signoff/agc.toml` |
| `make level-plot` | writes the loop's settled level against input level at the five corners and the spread of its 30 mismatch samples (`doc/loop_levels.svg`, `doc/loop_spread_mc.svg`) from the last `signoff run signoff/agc.toml` |
| `make loop-plot` | writes the loop's output envelope and Vctrl around its steps at tt (`doc/loop_envelope.svg`, `doc/loop_vctrl.svg`) from the last `signoff run signoff/agc.toml` |
| `make crossings` | runs the `step` and `envelope` benches at the crossed corners of `benches/studies/crossings.toml`, three ngspice runs at a time (about 9 minutes), and writes `doc/crossings.rst` from their values, a study that gates nothing |
| `make rc-sweep` | runs `vga_ac` and `step` at ss and ff for eight values of the control generator's R_C, from its value down to a short, in one copy of the tree per value (about an hour on three threads), and writes `doc/rc_sweep.csv`, a study that gates nothing |
| `make vga-table` | runs the `vga_stage` bench at tt and writes the stage's gain and x against Vctrl to `doc/vga_stage_sweep.csv` |
| `make check` | runs the tests (pytest), the structure check (`make check-structure`), then `signoff run signoff/primitives.toml` and `signoff run signoff/agc.toml`, then prints the open rows of `signoff/pending` |

`make check` fails when a test fails, when the structure check finds a missing guard ring or dummy, or when either sign-off fails. Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the list is printed after the run so that you can see what is still open.

CI runs `.ci/run`, which installs the system packages, checks for the tools below, and calls `make` and `make check`.

## Tools

| Tool | Version | Used for |
|---|---|---|
| Magic | 8.3 | drawing layouts in batch from generated Tcl, GDS output |
| Netgen | 1.5 | LVS, through `signoff` |
| KLayout | 0.30 | DRC through `signoff`, and the Python module for reading GDS |
| ngspice | 45 | benches, and the B-source peer of the loop model |
| `signoff` | 1.6 | DRC, LVS, extraction and the specification table; its last line decides |
| Python | 3.11 | the package `groundwork_agc` |

The SKY130 kit must be installed as `$PDK_ROOT/sky130A`. The generators refuse any other kit name. Python packages are pinned in `pyproject.toml` (Jinja2, NumPy, SciPy, spicelib, klayout and pytest); every one of them was served by the package registry, so nothing was replaced.

## The primitives

| Cell | What it is | Sizes |
|---|---|---|
| `ptap_ring` | closed ring of 5 V p-tap under contacted li and metal1 | 10x10, 30x20 and 80x40 um |
| `ntap_ring` | the same in n-tap, in an n-well that covers the ring and its opening | 10x10, 30x20 and 80x40 um |
| `current_mirror` | wide-swing cascoded mirror, NMOS (`n`) in a p-tap ring or PMOS (`p`) in an n-tap ring, ratio 1:1 or 1:2, common-centroid mirror row, dummies at every row end | W=2 L=1; W=5 L=1; W=10 L=2 with 3 um cascodes; for the VGA also `n4_m`, `p4_m`, `n4_w` (W=10 L=1) and `n2_c` (W=4.6 L=1); for the integrator and the detector `n1_x`, `p1_x` and `n2_x` (W=10 L=5 with 1 um cascodes) |
| `current_source` | the mirror's output side alone on a gate line `vg` whose reference lies elsewhere, NMOS or PMOS, one output or two in common centroid, dummies at every row end; with its output on `vg` it is a line's reference | 23 cells that the loop takes, fingers of W=2 to 10 L=1, and W=10 L=5 with 1 um cascodes for the detector and the integrator (see the primitives guide) |
| `diff_pair` | NMOS pair (nfet_g5v0d10v5) of two-finger units placed ABBA, a dummy at each end of each row, inside a p-tap ring | 4 fingers a side W=2 L=0.5; 8 a side W=5 L=0.5; 16 a side W=5 L=1 in two rows; `diff_pair_split`, 4 a side W=7.5 L=0.5 with a source for each side; for the detector `diff_pair_follow`, 4 a side W=10 L=1 with split sources |
| `resistor_array` | two equal sections of res_high_po segments placed ABBA and joined in series or in parallel, with a dummy at each end, inside a p-tap ring | 4 segments of 0.69x5 um, 8 of 1.41x10 and 12 of 1.41x20, and `resistor_array_pm`, 8 of 1.41x10 in parallel; for the VGA `resistor_array_w`, 4 of 2.85x5, `resistor_array_n`, 4 of 0.35x40, `resistor_array_o`, 4 of 5.73x17, `resistor_array_q`, 4 of 5.73x9.5, and `resistor_array_d`, 16 of 1.41x0.5 in parallel; for the detector `resistor_array_r`, 8 of 1.41x31.5 in parallel |
| `mim_array` | two equal sections of cap_mim_m3_1 units in a checkerboard on a common bottom plate, in a ring of dummy units, inside a p-tap ring | 2x2 units of 5x5 um, 4x4 of 5x5 and 6x6 of 8x8; for the integrator `mim_array_i`, 6x6 of 7x7 |

Each cell is named `CELL_s`, `CELL_m` or `CELL_l`; a mirror's name carries its flavour and ratio, as in `current_mirror_p2_m`. You can build one cell with `.venv/bin/python -m groundwork_agc.build diff_pair_m`. A new size is one line in `src/groundwork_agc/cells.py`.

The pair's ports are `da db ga gb s vss`, in that order. Drains and gates of side A and side B, and the common source, are metal2 buses inside the ring; `vss` is the ring's metal1. Each side owns the same number of inner drain strips, each between two of its own gates. The gate and drain buses of each side have the same neighbours (source buses flank them), so the two sides carry the same wiring capacitance.

Parameters are checked before anything is written. An off-grid size, a size under the kit's minimum, a count that cannot be placed in common centroid, a ratio the layout cannot place, a resistor width that is not one of res_high_po's standard widths or a kit other than `sky130A` stops the build with a message that names the cell and the parameter.

## Sign-off

`signoff/primitives.toml` lists the cells and the `pair_caps`, `mirror_dc`, `res_dc`, `mim_caps` and `source_dc` benches, and includes the locked limits in `signoff/primitives.limits.toml`. The locked files under `signoff/` are copies and must not be edited. `signoff/pending` lists every row of the specification and every part of the plan that is not met yet, each with its reason; a row whose reason starts with `tool:` is one that `signoff` cannot judge as it should.

The `pair_caps` bench (`benches/pair_caps.sp`) instantiates every pair and prints `gate_mismatch_pct` and `drain_mismatch_pct` for each, from the AC current into one terminal at a time, together with each side's capacitance in fF. The `mirror_dc` bench (`benches/mirror_dc.sp`) sweeps the output of the twelve mirrors and prints `copy_error_pct`, the worst departure from the ideal ratio, and `ratio_CODE`, the output over the reference at 1.8 V. The `res_dc` and `mim_caps` benches print `ratio_error_pct`, the difference of the two sections over their mean, for each size. The `source_dc` bench (`benches/source_dc.sp`), with `groundwork_agc.measure.source_dc`, feeds each of the 23 current sources from a reference unit of its own finger, holds its outputs over the levels that they take in the loop, and prints `ratio_error_pct`, the worst departure of an output from its unit count times the reference, and `output_spread_na`, the worst difference between the two outputs of one source; the sources are extracted with wire resistance.

The configuration also lists three planted faults, each a patch in `tests/faults/` that `signoff run` applies to a copy of the project: a guard ring without one side and a row without its right dummy, which the structure check must report, and fingers drawn too close to their contacts, which DRC must report.

## The loop's blocks

The loop's blocks are schematics of primitive instances, written from Jinja2 templates by `src/groundwork_agc/blocks.py` into `build/netlists/BLOCK.spice`, each file holding the block and every primitive it uses. Release 0.3 draws them one by one from ringless copies of the primitives (`src/groundwork_agc/layout/blocks/`). So far `agc_bias`, `agc_vga_ctrl`, `agc_vga_stage`, `agc_vga_out` and `agc_vga` itself are drawn, and `make` writes their views beside the primitives'. The loop itself, `agc`, is one more such block.

| Block | What it is |
|---|---|
| `agc_bias` | takes the loop's one 10 uA reference into a head mirror whose PMOS line has one reference and one source each for the VGA, the detector and the integrator, and from the VGA's branch gives the cascode biases, the mid-rail reference, the NMOS line `vgn` of the stages' common-mode amplifiers and the control generator's bias current |
| `agc_vga_ctrl` | control generator: a split-source pair degenerated by `resistor_array_s` turns Vctrl into the currents of the tail lines vtp, I0(1+x), and vtn, I0(1-x), with x held under 0.75 at either rail; it holds the one reference of each stage line (vtp, vtn and vpf, the copy of the tail sum) |
| `agc_vga_stage` | degenerated gm-ratio stage with split tails, a diode-connected load pair on its own tail, PMOS loads and common-mode feedback to mid-rail; every source but the trim's takes a line from outside |
| `agc_vga_out` | fixed-gain output stage: two split-source pairs degenerated by `resistor_array_d` into a resistive tail (`resistor_array_o`), with `resistor_array_q` loads to vdd and a common-mode sense at `outcm` |
| `agc_vga` | the VGA: the bias block, the control generator, three stages and the output stage |
| `agc_integrator` | gm-C integrator: one degenerated half-transconductor for each hold node against the reference, currents summed into a MiM capacitor at `vctrl`, and an output clamp that holds `vctrl` between about 0.8 and 2.3 V |
| `agc_peak` | peak detector: a follower on each VGA output into its own MiM hold capacitor, each hold node discharged through `resistor_array_n` into a zero-signal replica eight times the follower, and a reference replica whose source sits V_R above the zero-signal level |
| `agc` | the loop: `agc_vga`, `agc_peak` and `agc_integrator`, with one 10 uA reference current from which the VGA's bias block sources 30 uA to the detector and 40 uA to the integrator |

`signoff/agc.toml` lists the blocks, gives the VGA's blocks, `agc_vga`, the detector and the integrator their layouts in `build/gds` (`agc` has `layout = ""` until it is drawn), includes the locked limits in `signoff/agc.limits.toml`, and runs ten benches. The `vga_stage` bench (`benches/vga_stage.sp`), with its post script `groundwork_agc.measure.vga_stage`, prints one stage's range, line error, gains at the ends of Vctrl and at both rails, the largest abs(x) and the supply currents. The `cm_loop` bench is a command, `groundwork_agc.measure.cm_loop`, which opens one stage's common-mode loop between its amplifier and its trim gates in a copy of the stage's netlist, runs `benches/cm_loop.sp` with the next stage as the load, and prints the loop's least phase margin `cm_pm_deg`, its unity-gain frequency `cm_ugf_mhz` and the overshoot `cm_overshoot` of a 20 mV step of `vcm`. The `vga_ac` bench (`benches/vga_ac.sp`), with `groundwork_agc.measure.vga_ac`, loads the VGA's outputs with 0.5 pF and the detector, as the loop wires them, and prints the whole VGA's gain range, linear-in-dB error, fitted VT and alpha, lowest and highest gain, bandwidth and supply current. The `vga_offset` bench (`benches/vga_offset.sp`) prints the VGA's input-referred offset, which the configuration samples 30 times with mismatch. The benches run in signoff's HSPICE compatibility and start every operating point from `.nodeset` values, because without them each operating point of the VGA falls back to gmin stepping. A planted fault, the control generator's degeneration resistor shorted (`tests/faults/shorted_degeneration.patch`), is rebuilt with `make blocks`. `make vga-plot` writes the VGA's gain against Vctrl at the five corners (`doc/vga_gain.svg`, `doc/vga_gain.csv`) from the last `signoff run signoff/agc.toml`. The `pd_pole` bench (`benches/pd_pole.sp`), with `groundwork_agc.measure.pd_pole`, steps a 20 MHz carrier through six amplitudes into the detector and prints its pole, attack time, slope and output at 125 mV a side, the reference's error against that output, and the largest move of each zero-signal replica. The `offset` bench (`benches/offset.sp`) nulls the integrator's output current with secant searches and prints the move of its null with its hold inputs 150 mV apart and the comparison offset of detector and integrator, which the configuration samples 30 times with mismatch. The `clamp` bench (`benches/clamp.sp`) prints where the integrator's clamp holds `vctrl` without a signal and with a clipped output, with the integrator's transconductance, supply current, current limits into and out of `vctrl` and the capacitance on `vctrl`. The `step` bench (`benches/step.sp`), with `groundwork_agc.measure.step`, drives the closed loop with a 20 MHz carrier, starts it with `vctrl` at 0 V, steps the input up by ten and down again, starts it once more with `vctrl` at vdd, and prints `settle_us`, `settle_strict_us`, `settle_down_us` and `startup_us` from the output envelope per carrier period. Two more planted faults, a hold capacitor four times too large (`tests/faults/hold_cap_4x.patch`, caught by `settling`) and the output of one half of the integrator cut from `vctrl` (`tests/faults/open_integrator_net.patch`, caught by neither `settled_spread` nor `envelope_residue` since the output stage's resistors were shortened, and listed in `signoff/pending`), are rebuilt with `make blocks`. The `envelope` bench (`benches/envelope.sp`), with `groundwork_agc.measure.levels`, steps the loop's input through 12.5, 50 and 200 mV differential peak, 1.5 us each, and prints the settled output at each level (`level_mv`, the mean envelope per carrier period over each level's last ten periods), `spread_db`, the greatest supply current `idd_ma` and `residue_db`, the largest change in dB between the mean of a level's last five periods and the five before; the configuration also samples it 30 times with mismatch. The `thd` bench (`benches/thd.sp`), with `groundwork_agc.measure.thd`, drives the loop at 1 MHz and prints `thd_db` from the harmonics of the last four carrier periods. `make level-plot` writes the settled level against input level at the five corners (`doc/loop_levels.svg`) and the spread of the 30 samples (`doc/loop_spread_mc.svg`) from the last `signoff run signoff/agc.toml`. `groundwork_agc.measure.headroom` reads the operating points of the `vga_stage` circuit with Vctrl at 0, 1.2, 2.1 and 3.3 V and fails on the first mirror or cascode device of the VGA with under 50 mV of Vds - Vdsat; `tests/test_headroom.py` runs it at the five corners. The project's own runner (`groundwork_agc.measure.spice`, behind the tests and `make vga-table`) takes each corner's process, resistor and capacitor choice from `signoff/agc.limits.toml`. The VGA is described in `doc/vga.rst`, the detector in `doc/peak_detector.rst`, the integrator in `doc/integrator.rst` and the closed loop in `doc/loop.rst`.

## Documents

The block layouts, their floorplans, rings and routing, and their areas are described in `doc/layout.rst`. The design review table is in `doc/design_review.rst`, and the primitives, their figures and the bench times are described in `doc/primitives.rst`. The loop's benches and the time each run takes on one thread are in `doc/benches.rst`. You count the loop's MOSFETs with `.venv/bin/python -m groundwork_agc.measure.count build/netlists/agc.spice`, which prints the count of each block. The loop model, its derivation and its comparison with the B-source peer are in `doc/model.rst`. The closed loop at corners where the transistor and passive corners cross is in `doc/crossings.rst`.
