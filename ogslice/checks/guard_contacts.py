import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..tech import technology
from .netlists import NetlistError, subckt_name
from ..template import slice_template

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardError(Exception):
    """A figure that cannot be computed: missing or unreadable file, no cell, no boundary, no bar."""


@dataclass(frozen=True)
class Bar:
    name: str
    count: int
    minimum: int
    coverage: float  # drawn fraction of the bar's band across the slice width

    @property
    def ratio(self):
        return Fraction(self.count, self.minimum)


@dataclass(frozen=True)
class Judged:
    path: Path
    cell: str
    width: float
    bars: tuple

    @property
    def least(self):
        return min(bar.ratio for bar in self.bars)


def gds_files(paths):
    """The GDS files named by `paths`: files as given, folders as their *.gds, sorted."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    files = []
    for entry in map(Path, paths):
        if entry.is_dir():
            found = sorted(path for path in entry.glob("*.gds") if path.is_file())
            if not found:
                raise GuardError(f"{entry}: folder holds no *.gds file")
            files.extend(found)
        elif entry.is_file():
            files.append(entry)
        else:
            raise GuardError(f"{entry}: no such file or folder")
    if not files:
        raise GuardError("no GDS file given")
    return files


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise GuardError(f"{path}: not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path}: unreadable GDS: {error}") from None
    return layout


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        raise GuardError(f"{path}: GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardError(f"{path}: GDS has {len(tops)} top cells ({names}), not one")
    return tops[0]


def _region(layout, cell, name):
    """Every shape of layer `name` in `cell` and below, merged; empty when the layout lacks the layer."""
    index = layout.find_layer(*technology().layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _bars(layout, cell):
    """(width in microns, one Bar per guard bar of the template) of `cell`."""
    t = slice_template()
    boundary = _region(layout, cell, "prBoundary.boundary")
    if boundary.is_empty():
        raise GuardError(f"{cell.name}: no prBoundary (189/4), so no slice width")
    frame = boundary.bbox()
    dbu = layout.dbu
    width = round(frame.width() * dbu, 6)

    def units(value):
        return round(value / dbu)

    activ = _region(layout, cell, "Activ")
    implant = _region(layout, cell, "pSD")
    well = _region(layout, cell, "NWell")
    contacts = _region(layout, cell, "Cont")
    p_diffusion = (activ & implant) - well
    n_diffusion = (activ & well) - implant

    bars = []
    for name, kind, band, outer in t.guard_bars():
        box = db.Box(frame.left, frame.bottom + units(band.low), frame.right, frame.bottom + units(band.high))
        bar = (p_diffusion if kind == "p" else n_diffusion) & db.Region(box)
        if bar.is_empty():
            what = "Activ with pSD outside NWell" if kind == "p" else "Activ without pSD inside NWell"
            raise GuardError(f"{cell.name}: no bar {name} ({what} in y {band.low} .. {band.high} um)")
        count = contacts.inside(bar).count()
        coverage = bar.area() / box.area()
        bars.append(Bar(name, count, t.bar_contacts(width, outer), coverage))
    return width, tuple(bars)


def bar_counts(layout, cell):
    """(bar name, contacts found on it, template minimum) for every guard bar of `cell`."""
    return [(bar.name, bar.count, bar.minimum) for bar in _bars(layout, cell)[1]]


def judge(path):
    layout = read_layout(path)
    cell = top_cell(layout, path)
    width, bars = _bars(layout, cell)
    return Judged(Path(path), cell.name, width, bars)


def judge_all(paths):
    judged = []
    seen = {}
    for path in gds_files(paths):
        result = judge(path)
        if result.cell in seen:
            raise GuardError(f"{path}: cell {result.cell} is also the top cell of {seen[result.cell]}")
        seen[result.cell] = path
        judged.append(result)
    return judged


def netlist_cell(path):
    try:
        return subckt_name(path)
    except NetlistError as error:
        raise GuardError(str(error)) from None


def least_ratios(paths):
    """{top cell name: least ratio of contacts to minimum over its guard bars} of every GDS in `paths`."""
    return {result.cell: float(result.least) for result in judge_all(paths)}


def figure(ratio):
    """A ratio cut to three decimals: below 1 never prints as 1.000."""
    ratio = Fraction(ratio)
    return f"{math.floor(ratio * 1000) / 1000:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.checks.guard_contacts",
                                     description="least ratio of guard-bar contacts to the template minimum, per cell")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="GDS file or folder of *.gds")
    parser.add_argument("--netlist", help="judge only the cell that this netlist describes")
    args = parser.parse_args(argv)
    try:
        judged = judge_all(args.paths)
        if args.netlist:
            name = netlist_cell(args.netlist)
            judged = [result for result in judged if result.cell == name]
            if not judged:
                raise GuardError(f"cell {name} of {args.netlist} is in none of {', '.join(args.paths)}")
    except GuardError as error:
        print(f"guard_contacts: {error}", file=sys.stderr)
        return 1
    for result in judged:
        for bar in result.bars:
            if bar.coverage < 1 - 1e-9:
                print(f"guard_contacts: {result.cell}: bar {bar.name} covers {bar.coverage:.0%} of its band "
                      f"across W = {result.width} um; contacts are counted on the drawn part only", file=sys.stderr)
            if bar.count < bar.minimum:
                print(f"guard_contacts: {result.cell}: bar {bar.name} holds {bar.count} contacts, "
                      f"minimum {bar.minimum} for W = {result.width} um", file=sys.stderr)
    for result in judged:
        print(f"{result.cell} = {figure(result.least)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
