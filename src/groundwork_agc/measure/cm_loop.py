"""Common-mode loop of one VGA stage"""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import spice
from .table import read_rows

STAGE = "agc_vga_stage"
OPEN = "agc_vga_stage_open"
DRIVE, GATE = "vpt", "vpt_t"
CELLS = ("agc_bias", "agc_vga_ctrl", STAGE)
POINTS = 4                  # Vctrl at both rails and both ends of the control range
RAILS = (0, 3)              # the points that also take the vcm step
LOOP_COLUMNS = 9            # frequency and the real and imaginary parts of four vectors
STEP_START = 20e-9
STEP_MIN = 5e-3             # the output common mode must follow at least this much of the 20 mV
ROOT = Path(__file__).resolve().parents[3]
DECK = ROOT / "benches" / "cm_loop.sp"


class LoopError(ValueError):
    """A loop-gain or step record that cannot be used."""


def _lines(text):
    """The netlist's lines with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _trim_fingers(body):
    """Indices of the flat trim fingers in BODY, the split lines of the stage's subcircuit.

    A finger of the trim source has its gate on vpt and its drain on a cascode that leads to an
    output; a finger of the trim reference has its cascode lead back to vpt.
    """
    devices = [(index, words) for index, words in enumerate(body)
               if words[0][0].lower() == "x" and len(words) > 5 and "=" not in words[5]]
    fingers = []
    for index, words in devices:
        if words[2] != DRIVE:
            continue
        inner = {words[1], words[3]} - {"vdd", DRIVE}
        for _, other in devices:
            if other[2] != DRIVE and inner & {other[1], other[3]} and {other[1], other[3]} & {"outp", "outn"}:
                fingers.append(index)
                break
    return fingers


def open_stage(netlist):
    """The stage's subcircuit from NETLIST as OPEN, its trim gates on their own port.

    The copy takes two more ports, the amplifier's output (vpt) and the trim gates (vpt_t).
    Returns the text of the copy and the number of lines moved.
    """
    head, body, inside, found = None, [], False, False
    for line in _lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == STAGE:
            if found:
                raise LoopError(f"the netlist defines {STAGE} twice")
            if DRIVE in words[2:] or GATE in words[2:]:
                raise LoopError(f"{STAGE} already has a port {DRIVE} or {GATE}")
            head, inside, found = words, True, True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith(".subckt"):
            raise LoopError(f"{STAGE} holds a nested subcircuit")
        elif inside:
            body.append(words)
    if not found:
        raise LoopError(f"the netlist holds no subcircuit {STAGE}")
    if inside:
        raise LoopError(f"{STAGE} has no .ends")

    # move the schematic's trim instance, or else the extracted trim fingers
    moved = []
    for index, words in enumerate(body):
        if words[0].lower() == "xtrim":
            if words[1] != DRIVE:
                raise LoopError(f"the trim source's gate line is {words[1]}, not {DRIVE}")
            body[index] = [words[0], GATE, *words[2:]]
            moved.append(index)
    if not moved:
        moved = _trim_fingers(body)
        for index in moved:
            body[index] = [body[index][0], body[index][1], GATE, *body[index][3:]]
    if not moved:
        raise LoopError(f"no trim gate of {STAGE} sits on {DRIVE}")
    if not any(DRIVE in words[1:] for words in body):
        raise LoopError(f"nothing but the trim gates of {STAGE} sits on {DRIVE}")
    lines = [" ".join([".subckt", OPEN, *head[2:], DRIVE, GATE]), *(" ".join(words) for words in body), f".ends {OPEN}"]
    return "\n".join(lines) + "\n", len(moved)


def loop_gain(columns):
    """Loop gain from the two injections of a Tian probe.

    The voltage run gives Tv = -v(drive)/v(gate). The current run splits the injected 1 A into the
    probe's current toward the amplifier's side and the rest into the trim gates, and Ti is their
    ratio. T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    drive = columns[:, 1] + 1j * columns[:, 2]
    gate = columns[:, 3] + 1j * columns[:, 4]
    probe = columns[:, 5] + 1j * columns[:, 6]
    load = columns[:, 7] + 1j * columns[:, 8]
    if np.any(gate == 0) or np.any(load == 0):
        raise LoopError("the probe saw no signal on one side")
    if np.any(np.abs(probe + load - 1) > 1e-6):
        raise LoopError("the probe's two currents do not add up to the injected one")
    voltage_ratio = -drive / gate
    current_ratio = probe / load
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("the two injections give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_loop(path):
    """Frequency in Hz and the complex loop gain of one loop file."""
    rows = [values for _, values in read_rows(path, LoopError, "loop gain")]
    if any(len(values) != LOOP_COLUMNS for values in rows):
        raise LoopError(f"{Path(path).name} holds a row that is not {LOOP_COLUMNS} numbers")
    if len(rows) < 10:
        raise LoopError(f"{Path(path).name} holds {len(rows)} frequencies")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"the frequencies of {Path(path).name} do not rise from above zero")
    return frequency, loop_gain(table)


def margin(frequency, gain):
    """Least phase margin in degrees over every fall of abs(gain) through 1, and the highest such frequency.

    The gain must start above one with a phase near zero, as a negative feedback loop does.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above one")
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain starts at {phase[0]:.1f} degrees, so the loop is not a negative feedback")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not len(falls):
        raise LoopError(f"the loop gain never falls through one up to {frequency[-1]:.3g} Hz")
    margins, crossings = [], []
    for index in falls:
        level = np.log(magnitude[index:index + 2])
        share = level[0] / (level[0] - level[1])
        log_frequency = np.log(frequency[index:index + 2])
        crossings.append(float(np.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))))
        margins.append(float(180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return min(margins), max(crossings)


def read_step(path):
    """Time and output common mode of one step file."""
    rows = [values for _, values in read_rows(path, LoopError, "step")]
    if any(len(values) != 2 for values in rows) or len(rows) < 10:
        raise LoopError(f"{Path(path).name} is not a record of time and common mode")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise LoopError(f"the time of {Path(path).name} does not rise")
    return table[:, 0], table[:, 1]


def overshoot(time, level, start=STEP_START):
    """Overshoot of a step response as a share of the step, from the level before START and the last tenth."""
    end = time[-1]
    before = level[(time > 0.75 * start) & (time < start)]
    after = level[time > end - 0.1 * (end - start)]
    if not len(before) or not len(after):
        raise LoopError("the step record does not cover the time before the step and its end")
    initial, final = float(np.mean(before)), float(np.mean(after))
    step = final - initial
    if abs(step) < STEP_MIN:
        raise LoopError(f"the common mode moved {step * 1e3:.2f} mV, so it did not follow the step")
    beyond = level[time >= start] - final
    return max(0.0, float(np.max(beyond if step > 0 else -beyond)) / abs(step))


def figures(folder):
    """The bench's figures as {name: value}: the worst over the Vctrl points, and each point's own."""
    folder = Path(folder)
    found, margins, crossings, shoots = {}, [], [], []
    for point in range(POINTS):
        least, crossing = margin(*read_loop(folder / f"cm_loop_{point}.txt"))
        margins.append(least)
        crossings.append(crossing)
        found[f"cm_pm_deg_{point}"] = least
        found[f"cm_ugf_mhz_{point}"] = crossing / 1e6
    for point in RAILS:
        shoot = overshoot(*read_step(folder / f"cm_step_{point}.txt"))
        shoots.append(shoot)
        found[f"cm_overshoot_{point}"] = shoot
    return {"cm_pm_deg": min(margins), "cm_ugf_mhz": max(crossings) / 1e6, "cm_overshoot": max(shoots)} | found


def prepare(folder, netlist, header):
    """Write the deck, the models and the cells with the opened stage into FOLDER."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    stage, moved = open_stage(text)
    for source, name in ((netlist, "cells.spice"), (header, "header.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    (folder / "stage_open.spice").write_text(f"* {OPEN}: {STAGE} with its {moved} trim gate line(s) on {GATE}\n" + stage)
    shutil.copyfile(DECK, folder / DECK.name)
    return moved


def simulate(folder, netlist, header, timeout=1800):
    """Run the deck in FOLDER on one thread and return its figures."""
    moved = prepare(folder, netlist, header)
    print(f"opened {moved} trim gate line(s) of {STAGE}", flush=True)
    spice.batch(DECK.name, folder, timeout)
    return figures(folder)


def standalone(folder, corner, build):
    """Models and schematic cells for a run outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines, vdd = spice.model_lines(corner)
    (folder / "header.spice").write_text("\n".join([*lines, f".param vdd={vdd}"]) + "\n")
    texts = []
    for cell in CELLS:
        path = Path(build) / "netlists" / f"{cell}.spice"
        if not path.is_file():
            raise LoopError(f"no netlist at {path}")
        texts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(texts))
    return folder / "cells.spice", folder / "header.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--run", metavar="CORNER", help="run outside signoff on the schematic cells at CORNER")
    parser.add_argument("--build", default="build", help="build folder that holds the block netlists")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if args.run:
            netlist, header = standalone(args.folder, args.run, args.build)
        else:
            netlist, header = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_HEADER")
            if not netlist or not header:
                print("error: SIGNOFF_NETLIST or SIGNOFF_HEADER is not set", file=sys.stderr)
                return 2
        found = simulate(args.folder, netlist, header)
    except (LoopError, spice.SimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
