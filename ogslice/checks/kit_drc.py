import collections
import os
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

from ..tech import kit_path

# density rules judge a whole chip's fill and flag every lone cell, so cells run without them as in signoff's drc
DENSITY_OPTION = "--no_density"


class DrcError(RuntimeError):
    pass


def deck():
    path = kit_path() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise DrcError(f"the kit's DRC runner is missing at {path}")
    return path


def read_report(path):
    """Violation count per rule from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"no DRC report at {path}")
    database = rdb.ReportDatabase()
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DrcError(f"unreadable DRC report {path}: {error}") from None
    if database.num_items() == 0 and not list(database.each_category()):
        raise DrcError(f"DRC report {path} holds no rule categories, so the deck did not run")
    counts = collections.Counter()
    for item in database.each_item():
        counts[database.category_by_id(item.category_id()).name()] += 1
    return counts


def run(gds, cell, run_dir):
    """Run the kit's KLayout DRC deck once on one cell; returns the violation count per rule."""
    gds = Path(gds)
    if not gds.is_file():
        raise DrcError(f"no GDS at {gds}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(deck()), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}", DENSITY_OPTION]
    result = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(result.stdout + result.stderr)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise DrcError(f"the kit's DRC wrote no report in {run_dir} (exit {result.returncode})")
    return read_report(reports[-1])
