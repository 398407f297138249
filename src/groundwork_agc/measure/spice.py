"""Batch ngspice runs and their printed figures"""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from .. import tech

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|could not find a valid modelname|^Undefined parameter")
LIMITS = Path(__file__).resolve().parents[3] / "signoff" / "agc.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": "typical", "low": "low", "high": "high"}
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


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


def corners(path=LIMITS):
    """{name: corner table} of the specification's corners, the one place where they are chosen."""
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"the corners cannot be read from {path}: {error}") from None
    table = {}
    for corner in found:
        name = corner.get("name")
        if corner.get("process") not in PROCESSES or corner.get("res", "nom") not in PASSIVES \
                or corner.get("cap", "nom") not in PASSIVES or name in table:
            raise SimError(f"{path.name} holds a corner the runner cannot read: {corner!r}")
        table[name] = corner
    if not table:
        raise SimError(f"{path.name} names no corner")
    return table


def model_lines(corner, limits=LIMITS):
    """The kit's model files for CORNER as the specification defines it: its process, its resistor and
    capacitor corners, and its temperature. The kit's own sections pair ss and ff with nominal passives."""
    table = corners(limits)
    if corner not in table:
        raise SimError(f"unknown corner {corner!r}: {Path(limits).name} names {', '.join(table)}")
    chosen = table[corner]
    process, res, cap = chosen["process"], chosen.get("res", "nom"), chosen.get("cap", "nom")
    root = tech.kit_path() / "libs.tech" / "combined"
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
             ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in MODELS]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{PASSIVES[res]}__cap_{PASSIVES[cap]}.spice",
              f"rescap/res_{PASSIVES[res]}__cap_{PASSIVES[cap]}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise SimError(f"the kit has no {name}")
        lines.append(f'.include "{root / name}"')
    lines.append(f".temp {chosen.get('temp', 27)}")
    return lines, chosen.get("vdd", 3.3)


def wrap(deck_text, includes, corner, vdd=None):
    """The deck with the kit's models, vdd and the cells put in after its title line."""
    header, corner_vdd = model_lines(corner)
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SimError("the deck has no title line")
    header += [f".param vdd={corner_vdd if vdd is None else vdd}"]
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
