# ============================================================================
# plot.py: layout picture of a cell for the datasheets
# ============================================================================
# Run with the KLayout Python ($PYTHON_EXE), which draws the GDS with the
# kit's KLayout layer properties.

import argparse
import os
import sys
from pathlib import Path


class PlotError(ValueError):
    pass


def plot(gds, out, width=700, height=1100):
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise PlotError(f"this Python has no klayout.lay module ({error})") from None
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"no GDS at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not properties.is_file():
        raise PlotError(f"no kit layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    if not Path(out).is_file() or Path(out).stat().st_size == 0:
        raise PlotError(f"KLayout wrote no picture at {out}")
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.plot")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--size", nargs=2, type=int, default=(700, 1100), metavar=("WIDTH", "HEIGHT"))
    args = parser.parse_args(argv)
    try:
        path = plot(args.gds, args.out, *args.size)
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"plot: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
