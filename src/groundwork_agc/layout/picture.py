"""Block pictures for the layout guide"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from .. import tech


def render(gds, png, width=900, height=700):
    """Draw GDS's top cell at every depth, in the kit's layer colours, into PNG."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    colours = tech.kit_path() / "libs.tech" / "klayout" / "tech" / f"{tech.KIT}.lyp"
    if not colours.is_file():
        raise FileNotFoundError(f"no layer properties at {colours}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    for name in args.names:
        try:
            png = render(Path(args.gds) / f"{name}.gds", Path(args.doc) / f"{name}.png")
        except (FileNotFoundError, RuntimeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"drew {png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
