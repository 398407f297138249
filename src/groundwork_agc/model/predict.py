"""Loop model fed with the transistor loop's figures"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..measure.settling import NotSettled
from ..measure.spice import SimError, figures
from ..measure.step import StepError, read_schedule
from . import Loop, second_order
from .report import rst_table

SCRIPT = "python -m groundwork_agc.model.predict (make model-vs-loop)"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
LIMIT = 0.10                # a prediction further than this from the bench is a miss

# (bench, figure, log) of every figure that the model takes, and of the bench's own settling
INPUTS = {
    "vt": ("vga_ac", "vt_v", "post.log"),
    "alpha": ("vga_ac", "alpha", "post.log"),
    "tau_d": ("pd_pole", "tau_ns", "post.log"),
    "slope": ("pd_pole", "slope", "post.log"),
    "gm": ("clamp", "gm_us", "run.log"),
    "c": ("clamp", "c_vctrl_pf", "run.log"),
    "source": ("clamp", "source_ua", "run.log"),
    "sink": ("clamp", "sink_ua", "run.log"),
    "level_up": ("step", "level_up_mv", "post.log"),
    "level_down": ("step", "level_down_mv", "post.log"),
    "vctrl_up": ("step", "vctrl_up_v", "post.log"),
    "vctrl_down": ("step", "vctrl_down_v", "post.log"),
    "settle": ("step", "settle_us", "post.log"),
    "strict": ("step", "settle_strict_us", "post.log"),
    "settle_down": ("step", "settle_down_us", "post.log"),
}
SCALE = {"tau_d": 1e-9, "gm": 1e-6, "c": 1e-12, "source": 1e-6, "sink": 1e-6, "level_up": 1e-3,
         "level_down": 1e-3, "settle": 1e-6, "strict": 1e-6, "settle_down": 1e-6}
POSITIVE = ("vt", "alpha", "tau_d", "slope", "gm", "c", "source", "sink", "level_up", "level_down")


class ReadError(ValueError):
    """A sign-off run from which the model's figures cannot be read."""


@dataclass(frozen=True)
class Corner:
    """The figures of one corner, in SI units."""

    name: str
    values: dict

    def loop(self, level, amplitude):
        """The model for a step from AMPLITUDE a side that settles at LEVEL, differential peak.

        The model's output is the detector's rise, the slope times the amplitude a side, so its
        Vref is the slope times the settled level a side and its alpha the VGA's times the slope.
        """
        found = self.values
        return Loop(vt=found["vt"], vref=found["slope"] * level / 2, gm=found["gm"], c=found["c"],
                    alpha=found["alpha"] * found["slope"], a=amplitude, source=found["source"],
                    sink=found["sink"])

    @property
    def omega_p(self):
        return 1 / self.values["tau_d"]

    @property
    def k_up(self):
        return self.values["high"] / self.values["low"] - 1

    @property
    def k_down(self):
        return self.values["after"] / self.values["high"] - 1


# reading the run
def read_report(folder, root="."):
    """The verdict of report.json in FOLDER and the file's time. Every bench that the model reads must be
    the one in ROOT, by the hash that the report holds."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReadError(f"no report.json in {folder}; run signoff run signoff/agc.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReadError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise ReadError(f"{path} gives no verdict")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise ReadError(f"{path} lists no inputs")
    for bench in sorted({bench for bench, _, _ in INPUTS.values()}):
        deck = f"benches/{bench}.sp"
        if deck not in inputs:
            raise ReadError(f"{path} lists no {deck}")
        if not (Path(root) / deck).is_file():
            raise ReadError(f"no {deck} in {root}")
        if hashlib.sha256((Path(root) / deck).read_bytes()).hexdigest() != inputs[deck]:
            raise ReadError(f"{deck} has changed since the run in {folder}; run signoff again")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report["verdict"], stamp.strftime("%Y-%m-%d %H:%M UTC")


def read_log(path, names):
    """{name: value} of NAMES in the log at PATH, each printed exactly once as a number."""
    if not path.is_file():
        raise ReadError(f"no log at {path}")
    try:
        printed = figures(path.read_text(errors="replace"))
    except SimError as error:
        raise ReadError(f"{path}: {error}") from None
    found = {}
    for name in names:
        values = printed.get(name)
        if not values:
            raise ReadError(f"{path} prints no {name}")
        if len(values) != 1 or not math.isfinite(values[0]):
            raise ReadError(f"{path} prints {name} as {values}, not one finite number")
        found[name] = values[0]
    return found


def read_corner(folder, corner):
    """The figures of CORNER from the run folders of each bench under FOLDER/spec."""
    logs = {}
    for key, (bench, name, log) in INPUTS.items():
        logs.setdefault((bench, log), []).append(name)
    printed = {}
    for (bench, log), names in logs.items():
        path = Path(folder) / "spec" / bench / corner / log
        printed[bench] = {**printed.get(bench, {}), **read_log(path, names)}
    # the input amplitudes a side of the step bench, from the schedule that its deck echoes
    log = Path(folder) / "spec" / "step" / corner / "run.log"
    if not log.is_file():
        raise ReadError(f"no log at {log}")
    try:
        phases = read_schedule(log.read_text(errors="replace"))[1]
    except StepError as error:
        raise ReadError(f"{log}: {error}") from None
    values = {"low": phases["start_low"][3], "high": phases["up"][3], "after": phases["down"][3]}
    for key, (bench, name, _) in INPUTS.items():
        value = printed[bench][name] * SCALE.get(key, 1)
        if key in POSITIVE and value <= 0:
            raise ReadError(f"{bench}.{name} at {corner} is {printed[bench][name]}, not positive")
        values[key] = value
    return Corner(corner, values)


def read_long_form(path):
    """[(phase, k, amplitude, settle, strict, level)] from the long step table, in seconds and volts."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no long step table at {path}; make step-long writes it")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ReadError(f"{path} holds no steps")
    found = []
    for number, row in enumerate(rows, 2):
        try:
            phase, k, amplitude = row["phase"], float(row["k"]), float(row["amplitude_mv"]) * 1e-3
            if row["settle_us"] == "not settled":
                found.append((phase, k, amplitude, None, None, None))
                continue
            values = [float(row[name]) for name in ("settle_us", "strict_us", "level_mv")]
        except (KeyError, TypeError, ValueError):
            raise ReadError(f"{path} row {number} is garbled: {row}") from None
        if not (all(math.isfinite(value) and value >= 0 for value in values) and math.isfinite(k) and k > -1
                and math.isfinite(amplitude) and amplitude > 0 and values[2] > 0):
            raise ReadError(f"{path} row {number} holds a value out of range: {row}")
        found.append((phase, k, amplitude, values[0] * 1e-6, values[1] * 1e-6, values[2] * 1e-3))
    return found


def read_commit(root):
    """The short commit of the checkout at ROOT, or a phrase saying that there is none."""
    try:
        done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "a tree whose commit git could not read"
    return f"commit {done.stdout.strip()}" if done.returncode == 0 else "a tree that is not a git checkout"


# predictions
def predict(corner, k, level, amplitude):
    """Model settling (by (16), strict) after a step of K from AMPLITUDE a side that settles at LEVEL."""
    return second_order.settle_in_loop(corner.loop(level, amplitude), k, corner.omega_p)


def predicted_control(corner, level, amplitude):
    """Vctrl at which the fitted law gives LEVEL (differential peak) from AMPLITUDE a side."""
    return corner.values["vt"] * math.log(level / 2 / amplitude / corner.values["alpha"])


def difference(model, bench):
    return (model / bench - 1) * 100


def compare(corner):
    """[(figure, model, bench)] of the step bench's three settling figures at one corner."""
    found = corner.values
    up = predict(corner, corner.k_up, found["level_up"], found["low"])
    down = predict(corner, corner.k_down, found["level_down"], found["high"])
    return [("settle_us", up[0], found["settle"]), ("settle_strict_us", up[1], found["strict"]),
            ("settle_down_us", down[0], found["settle_down"])]


def hand_16(corner):
    """(16) at the corner's tau_L = VT C/(gm slope A), the first-order hand figure after the step up."""
    found, k = corner.values, corner.k_up
    tau = found["vt"] * found["c"] / (found["gm"] * found["slope"] * found["level_up"] / 2)
    return tau, tau * math.log((k + 100) / (k + 1))


# document
def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def write_rst(path, corners, long_form, source, long_source):
    lines = [f".. generated by {SCRIPT}, edit the generator and not this file", ""]
    lines += [f"The figures below come from {source}. Each corner's model takes the figures in the first "
              "table and nothing else, and none of them was adjusted to bring the model nearer the bench.", ""]

    lines += heading("Figures fed to the model")
    rows = []
    for corner in corners:
        found = corner.values
        loop = corner.loop(found["level_up"], found["low"])
        rows.append([corner.name, f"{found['vt']:.4f}", f"{found['alpha']:.3e}", f"{found['tau_d'] * 1e9:.1f}",
                     f"{found['slope']:.3f}", f"{found['gm'] * 1e6:.1f}", f"{found['c'] * 1e12:.2f}",
                     f"{found['source'] * 1e6:.1f} / {found['sink'] * 1e6:.1f}", f"{loop.vref * 1e3:.1f}",
                     f"{loop.tau * 1e9:.1f}", f"{second_order.damping(loop, corner.omega_p):.2f}"])
    lines += rst_table(["Corner", "VT (V)", "alpha", "tau_d (ns)", "Slope (V/V)", "gm_I (uS)", "C (pF)",
                        "Source / sink (uA)", "V_det (mV)", "tau_L (ns)", "zeta"], rows)

    lines += heading("Predicted and simulated settling")
    rows, misses = [], []
    for corner in corners:
        for figure, model, bench in compare(corner):
            change = difference(model, bench)
            if abs(change) > LIMIT * 100:
                misses.append(f"{figure} at {corner.name}")
            rows.append([corner.name, f"``{figure}``", f"{model * 1e6:.3f}", f"{bench * 1e6:.3f}", f"{change:+.1f}"])
    lines += rst_table(["Corner", "Figure", "Model (us)", "Step bench (us)", "Difference (%)"], rows)
    if misses:
        lines += [f"The model misses the bench by more than {LIMIT:.0%} in {len(misses)} of {len(rows)} "
                  f"figures: {', '.join(misses)}.", ""]
    else:
        lines += [f"Every prediction lies within {LIMIT:.0%} of the bench.", ""]

    lines += heading("Control voltage of the fitted law")
    rows = []
    for corner in corners:
        found = corner.values
        for name, level, amplitude, bench in (("after the step up", found["level_up"], found["high"],
                                               found["vctrl_up"]),
                                              ("after the step down", found["level_down"], found["after"],
                                               found["vctrl_down"])):
            model = predicted_control(corner, level, amplitude)
            rows.append([corner.name, name, f"{model:.3f}", f"{bench:.3f}", f"{(model - bench) * 1e3:+.0f}"])
    lines += ["The fitted law G = alpha exp(Vctrl/VT) places the settled Vctrl of each step, from the level "
              "that the bench settles at. The model's dynamics do not depend on this placement.", ""]
    lines += rst_table(["Corner", "Settled", "Fitted law (V)", "Step bench (V)", "Difference (mV)"], rows)

    tt = next(corner for corner in corners if corner.name == "tt")
    tau, hand = hand_16(tt)
    fast = second_order.settle_in_loop(tt.loop(tt.values["level_up"], tt.values["low"]), tt.k_up, 1e3 / tau)[0]
    model = compare(tt)[0][1]
    lines += heading("Hand figure at tt")
    lines += [f"At tt, tau_L = VT C/(gm_I slope A) = {tt.values['vt']:.4f} V x {tt.values['c'] * 1e12:.2f} pF / "
              f"({tt.values['gm'] * 1e6:.1f} uS x {tt.values['slope']:.3f} x {tt.values['level_up'] / 2 * 1e3:.1f} mV) "
              f"= {tau * 1e9:.1f} ns, and (16) at k = {tt.k_up:g} gives tau_L ln(({tt.k_up:g} + 100)/({tt.k_up:g} + 1)) "
              f"= {hand * 1e6:.3f} us. The model "
              f"with the detector pole moved out to 1000/tau_L gives {fast * 1e6:.3f} us, and with the "
              f"measured tau_d and the current limits {model * 1e6:.3f} us.", ""]

    lines += heading("Settling over k at tt")
    rows, long_misses = [], []
    for phase, k, amplitude, settle, strict, level in long_form:
        if settle is None:
            rows.append([phase, f"{k:.3g}", "", "not settled", "", "", ""])
            long_misses.append(f"{phase} at tt (not settled)")
            continue
        model = predict(tt, k, level, amplitude / (1 + k))
        change = difference(model[0], settle)
        if abs(change) > LIMIT * 100:
            long_misses.append(f"{phase} at tt")
        rows.append([phase, f"{k:.3g}", f"{model[0] * 1e6:.3f}", f"{settle * 1e6:.3f}",
                     f"{change:+.1f}", f"{model[1] * 1e6:.3f}", f"{strict * 1e6:.3f}"])
    lines += [f"The long form of the step bench ({long_source}) steps the input by k = 1, 3 and 30 and back. "
              "The model takes the tt figures above, with each step's own settled level.", ""]
    lines += rst_table(["Phase", "k", "Model (us)", "Long form (us)", "Difference (%)", "Strict, model (us)",
                        "Strict, long form (us)"], rows)
    if long_misses:
        lines += [f"The model misses the long form by more than {LIMIT:.0%} in {len(long_misses)} of {len(rows)} "
                  f"steps: {', '.join(long_misses)}.", ""]
    else:
        lines += [f"Every prediction lies within {LIMIT:.0%} of the long form.", ""]
    Path(path).write_text("\n".join(lines))
    return misses + long_misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/agc", help="folder of the last signoff run of agc.toml")
    parser.add_argument("--long", default="doc/step_long.csv", help="table of the long step form at tt")
    parser.add_argument("--doc", default="doc/model_vs_loop.rst")
    parser.add_argument("--root", default=".", help="the project's root, whose benches the run must hold")
    args = parser.parse_args(argv)
    try:
        verdict, stamp = read_report(args.run, args.root)
        corners = [read_corner(args.run, corner) for corner in CORNERS]
        long_form = read_long_form(args.long)
        source = (f"``signoff run signoff/agc.toml`` in ``{args.run}`` on {read_commit(args.root)} (report.json of "
                  f"{stamp}, verdict {verdict})")
        misses = write_rst(args.doc, corners, long_form, source, f"``{args.long}``")
    except (ReadError, NotSettled) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        for figure, model, bench in compare(corner):
            print(f"{corner.name} {figure}: model {model * 1e6:.3f} us, bench {bench * 1e6:.3f} us, "
                  f"{difference(model, bench):+.1f}%")
    print(f"wrote {args.doc}, {len(misses)} figure(s) more than {LIMIT:.0%} from the bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
