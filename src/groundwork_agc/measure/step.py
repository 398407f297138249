"""Settling figures of the closed loop from the step waveforms"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import plot
from . import table
from .envelope import EnvelopeError, period_envelope
from .settling import NotSettled, WaveformError, settling_time

SCRIPT = "groundwork_agc.measure.step"
COLUMNS = ("outp", "outn", "vctrl")
PHASES = ("start_low", "up", "down", "start_high")
FINAL_PERIODS = 5           # the final envelope is the mean of a phase's last five periods
DRIFT = 0.002               # and may differ from the five before by this fraction of it
STRICT = 0.01               # strict and start-up bands, a fraction of the final envelope
BAND = 0.01                 # the settling band of the step form, a fraction of the step's size


class StepError(ValueError):
    """A step run whose schedule or waveforms cannot be used."""


def read_schedule(text):
    """The carrier frequency and {phase: (run, start, end, amplitude)} from the lines the deck echoes."""
    carrier, phases = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("carrier", "phase"):
            continue
        shown = line.strip()[:60]
        try:
            if fields[0] == "carrier" and len(fields) == 2:
                carrier = float(fields[1])
                continue
            if fields[0] == "phase" and len(fields) == 6 and fields[1] in PHASES:
                start, end, amplitude = (float(field) for field in fields[3:])
            else:
                raise ValueError
        except ValueError:
            raise StepError(f"schedule line {number} is garbled: {shown!r}") from None
        if fields[1] in phases:
            raise StepError(f"schedule line {number} repeats the phase {fields[1]}: {shown!r}")
        phases[fields[1]] = (fields[2], start, end, amplitude)
    if carrier is None or not math.isfinite(carrier) or carrier <= 0:
        raise StepError("the run log gives no carrier frequency")
    missing = [phase for phase in PHASES if phase not in phases]
    if missing:
        raise StepError(f"the run log gives no phase {', '.join(missing)}")
    for phase, (run, start, end, amplitude) in phases.items():
        if not (end > start >= 0 and amplitude > 0):
            raise StepError(f"phase {phase} has no length or no carrier")

    # the chained run steps up and then down; each start runs from time zero
    order = [phases[phase] for phase in ("start_low", "up", "down")]
    if len({run for run, *_ in order}) != 1 or any(a[2] != b[1] for a, b in zip(order, order[1:])):
        raise StepError("start_low, up and down must follow each other in one run")
    if phases["start_low"][1] != 0 or phases["start_high"][1] != 0:
        raise StepError("each start must begin at time zero")
    if phases["start_high"][0] == phases["up"][0]:
        raise StepError("the start from the high end must be a run of its own")
    return carrier, phases


def read_run(path):
    """Time and the columns of one run that the deck writes with wrdata."""
    return table.read_transient(path, COLUMNS, StepError)


def final_level(middles, envelope):
    """Mean envelope of the last periods; raises NotSettled while it still drifts."""
    if len(envelope) < 2 * FINAL_PERIODS:
        raise StepError(f"a phase of {len(envelope)} periods is too short to find its final level")
    last = envelope[-FINAL_PERIODS:].mean()
    before = envelope[-2 * FINAL_PERIODS:-FINAL_PERIODS].mean()
    if abs(last - before) > DRIFT * last:
        raise NotSettled(f"the envelope still moves by {abs(last - before) / last:.2%} between its last "
                         f"two groups of {FINAL_PERIODS} periods")
    return float(last)


def phase_figures(period, phase, time, wave, previous=None):
    """Final envelope and Vctrl of one phase, and its settling times.

    A phase that starts at time zero gives `startup` (strict band). A step gives `settle` in the
    band of the step form, 1 % of k times the final envelope, and `strict`, 1 % of the final.
    """
    run, start, end, amplitude = phase
    middles, envelope = period_envelope(time, wave["outp"] - wave["outn"], period, start, end)

    # the first period's envelope stands for the phase's start
    middles, envelope = np.concatenate(([start], middles)), np.concatenate((envelope[:1], envelope))
    found = {"length": end - start}
    final = final_level(middles, envelope)
    found["level"] = final
    chosen = (time >= end - FINAL_PERIODS * period) & (time < end)
    found["vctrl"] = float(wave["vctrl"][chosen].mean())

    # the output's DC over whole periods, where the carrier averages out
    found["dc"] = float((wave["outp"] - wave["outn"])[chosen].mean())
    if previous is None:
        found["startup"] = settling_time(middles, envelope, start, final, final, STRICT)
    else:
        k = amplitude / previous - 1
        found["k"] = k
        found["settle"] = settling_time(middles, envelope, start, final, abs(k) * final, BAND)
        found["strict"] = settling_time(middles, envelope, start, final, final, STRICT)
    return found


def measure(folder):
    """{figure: value} and notes for the run in FOLDER; a phase that has not settled prints its length."""
    folder = Path(folder)
    carrier, phases = read_schedule(table.find_log(folder, StepError).read_text())
    period = 1 / carrier
    runs = {}
    for run in sorted({phase[0] for phase in phases.values()}):
        runs[run] = read_run(folder / f"{run}.dat")
    for name, (run, start, end, amplitude) in phases.items():
        if runs[run][0][-1] < end - 1e-12:
            raise StepError(f"the waveform {run}.dat ends before phase {name}")

    values, notes, results = {}, [], {}
    previous = {"start_low": None, "up": phases["start_low"][3], "down": phases["up"][3], "start_high": None}
    for name in PHASES:
        time, wave = runs[phases[name][0]]
        try:
            results[name] = phase_figures(period, phases[name], time, wave, previous[name])
        except NotSettled as error:
            results[name] = None
            notes.append(f"{name} has not settled in its {(phases[name][2] - phases[name][1]) * 1e6:.3g} us "
                         f"({error}); its settling figures print the phase's length")

    def timed(name, key):
        found = results[name]
        return found[key] if found else phases[name][2] - phases[name][1]

    values["settle_us"] = timed("up", "settle") * 1e6
    values["settle_strict_us"] = timed("up", "strict") * 1e6
    values["settle_down_us"] = timed("down", "settle") * 1e6
    values["startup_low_us"] = timed("start_low", "startup") * 1e6
    values["startup_high_us"] = timed("start_high", "startup") * 1e6
    values["startup_us"] = max(values["startup_low_us"], values["startup_high_us"])
    for name in PHASES:
        if results[name]:
            values[f"level_{name}_mv"] = results[name]["level"] * 1e3
            values[f"vctrl_{name}_v"] = results[name]["vctrl"]
            values[f"dc_{name}_mv"] = results[name]["dc"] * 1e3
    return values, notes


def write_plots(folder, envelope_path, control_path):
    """The envelope per carrier period and Vctrl of the chained run, around the step up and down."""
    folder = Path(folder)
    carrier, phases = read_schedule(table.find_log(folder, StepError).read_text())
    run, start, _, _ = phases["up"]
    end = phases["down"][2]
    time, wave = read_run(folder / f"{run}.dat")
    if time[-1] < end - 1e-12:
        raise StepError(f"the waveform {run}.dat ends before phase down")
    begin = start - 10 / carrier
    middles, envelope = period_envelope(time, wave["outp"] - wave["outn"], 1 / carrier, begin, end)
    comment = f"Generated by {SCRIPT} --plot from the step run in {folder}"
    span = (begin * 1e6, end * 1e6)
    top = 100 * math.ceil(min(envelope.max(), 1.0) * 10)
    plot.line_chart(envelope_path, comment, [("envelope", middles * 1e6, np.minimum(envelope, 1.0) * 1e3,
                                              "#000000", "", 1.5)],
                    span, 0.5, (0, top), 100, "time (us)", "output envelope, differential peak (mV)",
                    x_format="{:.1f}")
    chosen = (time >= begin) & (time <= end) & (np.round(time / 1e-9, 6) % 5 == 0)
    plot.line_chart(control_path, comment, [("vctrl", time[chosen] * 1e6, wave["vctrl"][chosen], "#1f77b4", "", 1.5)],
                    span, 0.5, (1.0, 2.2), 0.2, "time (us)", "Vctrl (V)", x_format="{:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", nargs=2, metavar=("ENVELOPE_SVG", "VCTRL_SVG"),
                        help="write the envelope and Vctrl around the steps of the run in FOLDER")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if args.plot:
        try:
            write_plots(args.folder, *args.plot)
        except (StepError, EnvelopeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        values, notes = measure(args.folder)
    except (StepError, EnvelopeError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
