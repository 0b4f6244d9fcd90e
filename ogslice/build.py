import argparse
import sys
from pathlib import Path

from .cells import build_cell, cell_names
from .draw import new_layout


def write_gds(name, folder):
    layout = new_layout()
    build_cell(layout, name)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.build", description="write each cell's GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cells/ogslice_*.py)")
    args = parser.parse_args(argv)
    for name in args.cells or cell_names():
        print(write_gds(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
