"""MOSFET count of a built netlist"""

import argparse
import re
import sys
from pathlib import Path

KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class CountError(ValueError):
    """A netlist that cannot be counted."""


def subcircuits(text):
    """{name: [(instance, cell)]} of every .subckt in TEXT; anything else is refused."""
    found, current = {}, None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CountError(f"line {number}: a continuation opens the netlist")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    for number, line in joined:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise CountError(f"line {number}: subcircuit {current} is not closed before {fields[1:2]}")
            if len(fields) < 2:
                raise CountError(f"line {number}: a .subckt without a name")
            current = fields[1]
            if current in found:
                raise CountError(f"line {number}: subcircuit {current} is defined twice")
            found[current] = []
        elif fields[0] == ".ends":
            if current is None:
                raise CountError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None and fields[0].startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if len(names) < 2:
                raise CountError(f"line {number}: instance {fields[0]} names no subcircuit")
            found[current].append((fields[0], names[-1]))
        else:
            raise CountError(f"line {number}: unparsed line {line[:60]!r}")
    if current is not None:
        raise CountError(f"subcircuit {current} is never closed")
    return found


def count(text, top):
    """(MOSFETs under TOP, {cell: MOSFETs in one instance of it}) for TOP and every cell beneath it."""
    return tally(subcircuits(text), top)


def tally(cells, top):
    """count() on netlist text already read into CELLS."""
    memo = {}

    def walk(cell, path):
        if cell in memo:
            return memo[cell]
        if cell in path:
            raise CountError(f"subcircuit {cell} instantiates itself through {' > '.join(path)}")
        if cell not in cells:
            raise CountError(f"no subcircuit {cell} in the netlist" + (f" (under {path[-1]})" if path else ""))
        total = 0
        for _, inner in cells[cell]:
            if MOSFET.match(inner):
                total += 1
            elif KIT_DEVICE.match(inner):
                continue
            else:
                total += walk(inner, path + (cell,))
        memo[cell] = total
        return total

    return walk(top.lower(), ()), memo


def by_instance(text, top):
    """[(instance, cell, MOSFETs)] for each instance directly in TOP."""
    cells = subcircuits(text)
    _, memo = tally(cells, top)
    return [(name, cell, 1 if MOSFET.match(cell) else memo.get(cell, 0)) for name, cell in cells[top.lower()]]


def hold(total, held, top="agc"):
    """Refuse a count over HELD, the count that the loop has reached."""
    if not isinstance(total, int) or total <= 0:
        raise CountError(f"{top} holds no MOSFET, or the count {total!r} is no count")
    if total > held:
        raise CountError(f"{top} holds {total} MOSFETs, {total - held} over the {held} that it has reached")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the MOSFETs of a built netlist, by block.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", default=None, help="the top subcircuit; default: the netlist's file name")
    parser.add_argument("--held", type=int, default=None, help="fail when the count is over this")
    args = parser.parse_args(argv)
    top = args.top or args.netlist.stem
    try:
        text = args.netlist.read_text()
        total, memo = count(text, top)
        if args.held is not None:
            hold(total, args.held, top)
    except (OSError, CountError) as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    for cell in sorted(memo):
        if cell.startswith("agc"):
            print(f"{cell} {memo[cell]}")
    print(f"total {top} {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
