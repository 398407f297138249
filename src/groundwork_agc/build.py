"""Build every primitive's netlist and layout"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import blocks, cells, tech
from .layout.magic import MagicError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    library = cells.library()
    library.update(blocks.blocks())
    unknown = [name for name in args.names if name not in library]
    if unknown:
        print(f"unknown cell(s): {' '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = [library[name] for name in (args.names or library)]

    # one Magic per cell; a block writes its netlist only
    def one(cell):
        started = time.monotonic()
        view = cell.build(args.build)
        print(f"built {cell.name} in {time.monotonic() - started:.1f} s: {view}", flush=True)

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for cell, future in [(cell, pool.submit(one, cell)) for cell in chosen]:
            try:
                future.result()
            except (MagicError, tech.ParameterError, tech.KitError) as error:
                print(f"error: {cell.name}: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
