"""Magic Tcl writer"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import tech


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def width(self):
        return round(self.x2 - self.x1, 3)

    @property
    def height(self):
        return round(self.y2 - self.y1, 3)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


@dataclass(frozen=True)
class Placement:
    cell: str
    instance: str
    x: float
    y: float


MAGIC_ERROR = re.compile(r"Unrecognized layer|Error parsing|invalid command name|not a valid layer"
                         r"|couldn't be read|There isn't a selected subcell", re.I)


class MagicError(RuntimeError):
    """Magic did not write the cell."""


def _micron(value):
    text = f"{tech.snap(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


class Script:
    """Collects paint, labels and ports for one cell and writes them as Magic Tcl."""

    def __init__(self, cell):
        self.cell = cell
        self.rects = []
        self.labels = []
        self.cells = []

    # drawing
    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
        y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise tech.ParameterError(f"{self.cell}: empty {layer} box at ({x1}, {y1}) to ({x2}, {y2})")
        shape = Rect(layer, x1, y1, x2, y2)
        self.rects.append(shape)
        return shape

    def place(self, cell, instance, x, y):
        """Place subcell CELL with its origin at (x, y)."""
        self.cells.append(Placement(cell, instance, tech.snap(x), tech.snap(y)))

    def port(self, text, layer, x1, y1, x2, y2):
        shape = Rect(layer, *(tech.snap(v) for v in (x1, y1, x2, y2)))
        self.labels.append(Label(text, layer, shape, len(self.labels) + 1))

    def bbox(self, layers=None):
        shapes = [r for r in self.rects if layers is None or r.layer in layers]
        return (min(r.x1 for r in shapes), min(r.y1 for r in shapes),
                max(r.x2 for r in shapes), max(r.y2 for r in shapes))

    # Tcl
    def tcl(self):
        """The script, run in the folder that receives CELL.mag and CELL.gds."""
        lines = ["units microns", "snap internal", f"load {self.cell} -silent"]

        # subcells, each placed with its origin at a point of this cell
        for place in self.cells:
            lines.append(f"box {_micron(place.x)} {_micron(place.y)} {_micron(place.x)} {_micron(place.y)}")
            lines.append(f"getcell {place.cell} child 0 0 parent {_micron(place.x)} {_micron(place.y)}")
            lines.append(f"identify {place.instance}")

        # paint, contacts last so that they are not painted over
        contacts = {"mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "polycont", "viali", "via1",
                    "via2", "via3", "via4", "mimcapcontact"}
        for shape in sorted(self.rects, key=lambda r: r.layer in contacts):
            lines.append(f"box {_micron(shape.x1)} {_micron(shape.y1)} {_micron(shape.x2)} {_micron(shape.y2)}")
            lines.append(f"paint {shape.layer}")

        # ports
        for label in self.labels:
            r = label.rect
            lines.append(f"box {_micron(r.x1)} {_micron(r.y1)} {_micron(r.x2)} {_micron(r.y2)}")
            lines.append(f"label {label.text} c {label.layer}")
            lines.append(f"port make {label.port}")
            lines.append({"vss": "port use ground", "vdd": "port use power"}.get(label.text, "port use signal"))
            lines.append("port class inout")

        lines += ["select top cell", f"save {self.cell}", f"gds write {self.cell}.gds", "quit -noprompt"]
        return "\n".join(line for line in lines if line) + "\n"


def run_magic(script, build, timeout=300, gds_folder="gds"):
    """Write SCRIPT's cell as build/mag/CELL.mag and build/GDS_FOLDER/CELL.gds. Nothing is left behind on failure,
    except that a cell with subcells loses its old view before it is drawn again.

    Subcells are read from build/mag, where their own runs left them.
    """
    kit = tech.kit_path()
    build = Path(build).resolve()
    mag_dir, gds_dir, tcl_dir = build / "mag", build / gds_folder, build / "tcl"
    for folder in (mag_dir, gds_dir, tcl_dir):
        folder.mkdir(parents=True, exist_ok=True)

    # work in a scratch folder and move the results in at the end
    with tempfile.TemporaryDirectory(prefix=f"{script.cell}.", dir=build) as scratch:
        scratch = Path(scratch)
        tcl = scratch / f"{script.cell}.tcl"
        rc = kit / "libs.tech" / "magic" / f"{tech.KIT}.magicrc"
        text = script.tcl()
        if script.cells:
            # Magic would load the cell's last view from the search path and place the subcells over it
            (mag_dir / f"{script.cell}.mag").unlink(missing_ok=True)
            text = f"addpath {mag_dir}\n" + text
        tcl.write_text(text)
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name]
        env = dict(os.environ, HOME=str(scratch))
        try:
            done = subprocess.run(command, cwd=scratch, env=env, capture_output=True, text=True,
                                  timeout=timeout, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise MagicError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic did not finish {script.cell} in {timeout} s") from None
        (scratch / "magic.out").write_text(done.stdout + done.stderr)
        mag, gds = scratch / f"{script.cell}.mag", scratch / f"{script.cell}.gds"
        complaints = [line for line in (done.stdout + done.stderr).splitlines() if MAGIC_ERROR.search(line)]
        if complaints:
            raise MagicError(f"magic complained on {script.cell}: {'; '.join(complaints[:3])}")
        if done.returncode != 0 or not mag.is_file() or not gds.is_file() or gds.stat().st_size == 0:
            tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
            raise MagicError(f"magic failed on {script.cell} (exit {done.returncode}):\n{tail}")
        shutil.move(str(tcl), tcl_dir / tcl.name)
        shutil.move(str(mag), mag_dir / mag.name)
        shutil.move(str(gds), gds_dir / gds.name)
    return gds_dir / f"{script.cell}.gds"
