"""B-source peer runs"""

import re
from pathlib import Path

from ..measure.settling import FRACTION, read_waveform, settling_time
from ..measure.spice import SimError, batch
from . import PAPER

DECK = Path(__file__).resolve().parents[3] / "peer" / "agc_loop.sp"
FORMS = {"first": (0, 0), "input": (1, 0), "loop": (1, 1)}
START = 2e-9


def with_params(text, values):
    """TEXT with the value of each named .param replaced. Every name must be set by exactly one .param line."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}\s*=\s*\S+")
        hits = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise SimError(f"the deck sets .param {name} {len(hits)} times, once is needed")
        lines[hits[0]] = pattern.sub(f"{name}={value:.12g}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def duration(loop, form, omega_p):
    """Transient length after the step, long enough for the strict band to hold at every k."""
    if form == "first":
        return 60 * loop.tau
    if form == "input":
        return 30 * (loop.tau + 1 / omega_p)
    return 40 / omega_p + 40 * loop.tau


def run(k, form, omega_p, folder, loop=PAPER, step=None, deck=DECK, timeout=120):
    """One batch ngspice run of the peer on one thread. Returns the settling times by (16) and strict, in seconds."""
    if form not in FORMS:
        raise SimError(f"unknown peer form {form!r}")
    second, inloop = FORMS[form]
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise SimError(f"no peer deck at {deck}")
    length = duration(loop, form, omega_p)
    step = step or loop.tau / 100
    values = {"k": k, "wp": omega_p, "second": second, "inloop": inloop, "vt": loop.vt, "vref": loop.vref,
              "gm": loop.gm, "cint": loop.c, "alpha": loop.alpha, "ai": loop.a,
              "t0": START, "tstop": START + length, "tmax": step}

    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(with_params(deck.read_text(), values))
    waveform = folder / "envelope.txt"
    waveform.unlink(missing_ok=True)
    batch(deck.name, folder, timeout)

    time, envelope = read_waveform(waveform)
    hold = length / 10
    loose = settling_time(time, envelope, START, loop.vref, abs(k) * loop.vref, FRACTION, hold)
    strict = settling_time(time, envelope, START, loop.vref, loop.vref, FRACTION, hold)
    return loose, strict
