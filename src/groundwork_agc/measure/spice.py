"""Batch ngspice runs and their printed figures"""

import math
import os
import re
import subprocess
from pathlib import Path

from .. import tech

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|could not find a valid modelname|^Undefined parameter")
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class SimError(RuntimeError):
    """A run that gave no trustworthy figures."""


def figures(text):
    """{name: [values]} of every line 'name = number'. A figure line whose value is no number is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SimError(f"line {number} prints {match[1]} with no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimError(f"line {number} prints {match[1]} = {match[2]}")
        found.setdefault(match[1], []).append(value)
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def wrap(deck_text, includes, corner, vdd=3.3):
    """The deck with the kit's models, vdd and the cells put in after its title line."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}")
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SimError("the deck has no title line")
    library = tech.kit_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    header = [f'.lib "{library}" {corner}', f".param vdd={vdd}"]
    header += [f'.include "{Path(path).resolve()}"' for path in includes]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def batch(deck, folder, timeout=900, hsa=True):
    """Run the deck already written at FOLDER/DECK in batch on one thread. Returns its standard output.

    HSPICE compatibility, which signoff also uses, reads the kit several times faster. In it every
    operating point starts again from the deck's nodesets, so the VGA's decks give nodesets.
    """
    folder = Path(folder)
    init = "set num_threads=1\n" + ("set ngbehavior=hsa\nset ng_nomodcheck\n" if hsa else "")
    (folder / ".spiceinit").write_text(init)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice did not finish {deck} in {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    found = errors(text)
    if done.returncode != 0 or found:
        raise SimError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(found[:3])}")
    return done.stdout


def run(deck, includes, folder, corner="tt", expect=(), timeout=900, hsa=True):
    """Run DECK at CORNER in FOLDER on one thread and return its figures; every name in EXPECT must be printed."""
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise SimError(f"no deck at {deck}")
    for path in includes:
        if not Path(path).is_file():
            raise SimError(f"no netlist at {path}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(wrap(deck.read_text(), includes, corner))
    values = figures(batch(deck.name, folder, timeout, hsa))
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimError(f"{deck.name} printed no {', '.join(missing)}")
    return values
