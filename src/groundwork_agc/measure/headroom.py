"""Headroom of the VGA's mirrors"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .spice import SimError, run

ROOT = Path(__file__).resolve().parents[3]
BENCH = ROOT / "benches" / "vga_stage.sp"
BLOCKS = ("agc_bias", "agc_vga_ctrl", "agc_vga_stage")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VCTRL = (0.0, 1.2, 2.1, 3.3)
LIMIT = 0.050
DECK = "headroom.sp"
TITLE = "headroom: Vds - Vdsat of every mirror and cascode device of the vga_stage bench's circuit"
MARK = "headroom"
ROLES = {"m": "mirror", "c": "cascode"}


class HeadroomError(ValueError):
    """Operating points that are missing, garbled or short of headroom."""


@dataclass(frozen=True)
class Device:
    path: str        # instance path, as x1.xtail.xca1_1
    model: str
    role: str

    @property
    def spice_name(self):
        """The kit's device is a subcircuit around one M device, named after the model."""
        return f"m.{self.path}.m{self.model}"

    @property
    def pmos(self):
        return "pfet" in self.model


def logical_lines(text):
    """Lines of a SPICE text with continuations joined, comments and blank lines dropped."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise HeadroomError(f"a continuation line opens the netlist: {stripped[:60]!r}")
            found[-1] += " " + stripped[1:]
        else:
            found.append(stripped)
    return found


def subcircuits(text):
    """{name: [instance fields]} of every .subckt in TEXT."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise HeadroomError(f"subcircuit {current} is not closed before {fields[1]}")
            current = fields[1]
            found[current] = []
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            found[current].append(fields)
    if current is not None:
        raise HeadroomError(f"subcircuit {current} is never closed")
    return found


def instance_of(fields):
    """The subcircuit an instance line names: its last field that is no parameter."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise HeadroomError(f"instance {fields[0]} names no subcircuit")
    return names[-1]


def mirror_devices(path, body):
    devices = []
    for fields in body:
        name = fields[0]
        if len(fields) < 6:
            raise HeadroomError(f"{path}.{name} is garbled: {' '.join(fields)!r}")
        drain, source = fields[1], fields[3]
        if drain == source:
            continue
        role = ROLES.get(name[1:2])
        if role is None:
            raise HeadroomError(f"{path}.{name} is neither a mirror device nor a cascode")
        devices.append(Device(f"{path}.{name}", instance_of(fields), role))
    return devices


def devices(top, netlists):
    """Mirror and cascode devices of every current_mirror instance under TOP's instances, in netlist order.

    TOP is the circuit text of the bench and NETLISTS the texts of the blocks it instantiates.
    """
    definitions = {}
    for text in netlists:
        definitions.update(subcircuits(text))

    def walk(prefix, body):
        found = []
        for fields in body:
            name, cell = fields[0], instance_of(fields)
            path = f"{prefix}.{name}" if prefix else name
            if cell not in definitions:
                raise HeadroomError(f"{path} is an instance of {cell}, which no netlist defines")
            if cell.startswith(("current_mirror_", "current_source_")):
                found += mirror_devices(path, definitions[cell])
            elif cell.startswith("agc"):
                found += walk(path, definitions[cell])
        return found

    top_lines = [line.lower().split() for line in logical_lines(top)]
    found = walk("", [fields for fields in top_lines if fields[0].startswith("x")])
    if not found:
        raise HeadroomError("the circuit holds no current mirror")
    return found


def circuit(bench_text):
    """The bench's circuit: every line after the title and before its .control section."""
    lines = bench_text.splitlines()
    for number, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            return "\n".join(lines[1:number])
    raise HeadroomError("the bench has no .control section")


def deck(bench_text, found, vctrl=VCTRL):
    """A deck of the bench's circuit that runs an operating point at each VCTRL and shows every device."""
    lines = [TITLE, circuit(bench_text), "", ".control"]
    lines += [f"foreach volts {' '.join(f'{volts:g}' for volts in vctrl)}",
              f"  echo {MARK} point $volts",
              "  alter vctrl dc = $volts",
              "  op"]
    for device in found:
        lines += [f"  echo {MARK} device {device.path}", f"  show {device.spice_name} : vds vdsat"]
    lines += ["end", f"echo {MARK} end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SHOW_HEADER = re.compile(r"^\S+: .*model", re.I)


def read_block(device, lines, where):
    """(vds, vdsat) of one device from the lines that `show` printed for it."""
    values, shown = {}, None
    for line in lines:
        fields = line.split()
        if not fields or SHOW_HEADER.match(line.strip()):
            continue
        key = fields[0]
        if key == "device" and len(fields) == 2 and shown is None:
            shown = fields[1]
        elif key == "model" and len(fields) == 2:
            continue
        elif key in ("vds", "vdsat") and len(fields) == 2 and key not in values:
            try:
                values[key] = float(fields[1])
            except ValueError:
                raise HeadroomError(f"{device.path} {where}: {key} is no number: {line.strip()!r}") from None
            if not math.isfinite(values[key]):
                raise HeadroomError(f"{device.path} {where}: {key} is {fields[1]}")
        else:
            raise HeadroomError(f"{device.path} {where}: unparsed line {line.strip()[:60]!r}")
    # show cuts device names to 21 characters
    if shown is None or not device.spice_name.startswith(shown.lower()):
        raise HeadroomError(f"{device.path} {where}: show printed device {shown!r}, not {device.spice_name}")
    missing = [key for key in ("vds", "vdsat") if key not in values]
    if missing:
        raise HeadroomError(f"{device.path} {where}: show printed no {', '.join(missing)}")
    return values["vds"], values["vdsat"]


def sections(text):
    """(line number, marker words, lines up to the next marker) of every marker line before the end marker."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields[:1] == [MARK]:
            if fields[1:] == ["end"]:
                return found
            found.append((number, fields[1:], []))
        elif found:
            found[-1][2].append(line)
    raise HeadroomError("the output ends before the last device was shown")


def parse(text, found, vctrl=VCTRL):
    """{vctrl: {path: (vds, vdsat)}} from the deck's output, for every device of FOUND at every VCTRL."""
    by_path = {device.path: device for device in found}
    points, volts = {}, None
    for number, marker, lines in sections(text):
        # the lines after a point marker are the operating point's own messages
        if len(marker) == 2 and marker[0] == "point":
            try:
                volts = float(marker[1])
            except ValueError:
                raise HeadroomError(f"line {number} names no Vctrl: {' '.join(marker)!r}") from None
            if volts in points:
                raise HeadroomError(f"the operating point at Vctrl = {volts:g} V is printed twice")
            points[volts] = {}
        elif len(marker) == 2 and marker[0] == "device" and volts is not None:
            device = by_path.get(marker[1])
            if device is None:
                raise HeadroomError(f"line {number} names an unknown device {marker[1]}")
            if device.path in points[volts]:
                raise HeadroomError(f"{device.path} is shown twice at Vctrl = {volts:g} V")
            points[volts][device.path] = read_block(device, lines, f"at Vctrl = {volts:g} V")
        else:
            raise HeadroomError(f"line {number} is a garbled marker: {' '.join([MARK, *marker])!r}")

    # insist on every device at exactly the Vctrl asked for
    extra = [volts for volts in points if not any(math.isclose(volts, asked, abs_tol=1e-9) for asked in vctrl)]
    if extra:
        raise HeadroomError(f"the output holds an operating point at Vctrl = {extra[0]:g} V, which was not asked for")
    for volts in vctrl:
        point = point_at({"output": points}, "output", volts)
        if point is None:
            raise HeadroomError(f"the output holds no operating point at Vctrl = {volts:g} V")
        missing = [device.path for device in found if device.path not in point]
        if missing:
            raise HeadroomError(f"the output shows no {missing[0]} at Vctrl = {volts:g} V")
    return points


def margin(device, vds, vdsat):
    """Vds - Vdsat in V; a PMOS device is judged on magnitudes."""
    if device.pmos:
        return abs(vds) - abs(vdsat)
    return vds - vdsat


def point_at(results, corner, volts):
    """The operating points of RESULTS at CORNER and VOLTS, or None."""
    return next((point for key, point in results.get(corner, {}).items()
                 if math.isclose(key, volts, abs_tol=1e-9)), None)


def check_complete(results, corners, vctrl, found):
    """Raise HeadroomError unless every corner holds every Vctrl and every point every device."""
    expected = [device.path for device in found]
    for corner in corners:
        if corner not in results:
            raise HeadroomError(f"no operating points at {corner}")
        for volts in vctrl:
            point = point_at(results, corner, volts)
            if point is None:
                raise HeadroomError(f"no operating point at {corner}, Vctrl = {volts:g} V")
            missing = [path for path in expected if path not in point]
            if missing:
                more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
                raise HeadroomError(f"{corner}, Vctrl = {volts:g} V: no operating point of {missing[0]}{more}")
            extra = sorted(set(point) - set(expected))
            if extra:
                raise HeadroomError(f"{corner}, Vctrl = {volts:g} V: {extra[0]} is no mirror or cascode device")


@dataclass(frozen=True)
class Margin:
    volts: float
    device: Device
    corner: str
    vctrl: float

    def __str__(self):
        return (f"{self.device.path} ({self.device.role}) at {self.corner}, Vctrl = {self.vctrl:g} V: "
                f"Vds - Vdsat = {self.volts * 1e3:.1f} mV")


def margins(results, corners, vctrl, found):
    """Every device's margin, corner by corner, Vctrl by Vctrl, in netlist order."""
    check_complete(results, corners, vctrl, found)
    listed = []
    for corner in corners:
        for volts in vctrl:
            point = point_at(results, corner, volts)
            for device in found:
                vds, vdsat = point[device.path]
                value = margin(device, vds, vdsat)
                if not math.isfinite(value):
                    raise HeadroomError(f"{device.path} at {corner}, Vctrl = {volts:g} V has no finite margin")
                listed.append(Margin(value, device, corner, volts))
    return listed


def least(results, corners, vctrl, found):
    """The least margin over every corner, Vctrl and device."""
    return min(margins(results, corners, vctrl, found), key=lambda item: item.volts)


def least_by_corner(results, corners, vctrl, found):
    return {corner: least(results, (corner,), vctrl, found) for corner in corners}


def check(results, limit=LIMIT, corners=CORNERS, vctrl=VCTRL, found=()):
    """The least margin; raise HeadroomError naming the first device under LIMIT."""
    if not found:
        raise HeadroomError("no devices to check")
    listed = margins(results, corners, vctrl, found)
    under = [item for item in listed if item.volts < limit]
    if under:
        raise HeadroomError(f"{under[0]}, under {limit * 1e3:g} mV; {len(under)} device points under the limit, "
                            f"the least {min(under, key=lambda item: item.volts)}")
    return min(listed, key=lambda item: item.volts)


def netlist_paths(build):
    return [Path(build) / "netlists" / f"{name}.spice" for name in BLOCKS]


def measure(build, folder, corner, vctrl=VCTRL, bench=BENCH):
    """Run the deck at CORNER in FOLDER and return the devices and {vctrl: {path: (vds, vdsat)}}."""
    bench, folder = Path(bench), Path(folder)
    if not bench.is_file():
        raise SimError(f"no bench at {bench}")
    netlists = netlist_paths(build)
    for path in netlists:
        if not path.is_file():
            raise SimError(f"no netlist at {path}")
    # list the devices from the netlists the run will use
    bench_text = bench.read_text()
    found = devices(circuit(bench_text), [path.read_text() for path in netlists])

    # run the deck, then read show's tables from the runner's log
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck(bench_text, found, vctrl))
    run(folder / DECK, netlists, folder, corner=corner)
    return found, parse((folder / "run.out").read_text(errors="replace"), found, vctrl)


def measure_corners(build, folder, corners=CORNERS, vctrl=VCTRL, report=print):
    """Devices and {corner: {vctrl: {path: (vds, vdsat)}}}, each corner in its own folder."""
    results, found = {}, None
    for corner in corners:
        start = time.monotonic()
        report(f"headroom at {corner}: running {DECK} in {Path(folder) / corner}")
        devices_here, results[corner] = measure(build, Path(folder) / corner, corner, vctrl)
        if found is not None and devices_here != found:
            raise HeadroomError(f"the devices at {corner} differ from those before")
        found = devices_here
        seconds = time.monotonic() - start
        report(f"headroom at {corner}: {len(found)} devices at {len(vctrl)} points in {seconds:.0f} s, "
               f"least {least(results, (corner,), vctrl, found)}")
    return found, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder that holds the block netlists")
    parser.add_argument("--folder", default="build/headroom", help="run folder, one subfolder a corner")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run; all five by default")
    parser.add_argument("--limit-mv", type=float, default=LIMIT * 1e3)
    args = parser.parse_args(argv)
    corners = tuple(args.corner or CORNERS)
    try:
        found, results = measure_corners(args.build, args.folder, corners)
        for corner, item in least_by_corner(results, corners, VCTRL, found).items():
            print(f"least_{corner}: {item}")
        item = check(results, args.limit_mv / 1e3, corners, VCTRL, found)
    except (SimError, HeadroomError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"least overall: {item}, at or over {args.limit_mv:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
