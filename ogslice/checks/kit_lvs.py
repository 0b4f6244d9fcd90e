import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from ..tech import KitError, kit_path

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


class KitLvsError(Exception):
    """A figure that cannot be measured: missing input, failed kit run, missing or unreadable output."""


def run_lvs_script():
    try:
        script = kit_path() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    except KitError as error:
        raise KitLvsError(str(error)) from None
    if not script.is_file():
        raise KitLvsError(f"the kit's LVS runner {script} is missing")
    return script


def interpreter():
    """$PYTHON_EXE, or the Python running this check when that variable is unset."""
    if "PYTHON_EXE" not in os.environ:
        return sys.executable
    python = os.environ["PYTHON_EXE"]
    if not python.strip():
        raise KitLvsError("PYTHON_EXE is set but empty")
    return python


def outputs(gds, run_dir):
    """(report, deck log, extracted netlist) that run_lvs.py writes for `gds` into `run_dir`."""
    # run_lvs.py names its outputs after the GDS name up to its first dot.
    stem = Path(gds).name.split(".")[0]
    run_dir = Path(run_dir)
    return run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log", run_dir / f"{stem}_extracted.cir"


def check_inputs(gds, cell, netlist):
    gds, netlist = Path(gds), Path(netlist)
    if not gds.is_file():
        raise KitLvsError(f"{gds}: no such GDS file")
    if not netlist.is_file():
        raise KitLvsError(f"{netlist}: no such netlist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitLvsError(f"{gds}: unreadable GDS: {error}") from None
    if not layout.has_cell(cell):
        raise KitLvsError(f"{gds}: no cell {cell}")


def lvs_match(log_path):
    """1 when the deck's log says the netlists match, 0 when it says they differ."""
    path = Path(log_path)
    if not path.is_file():
        raise KitLvsError(f"{path}: no LVS log")
    text = path.read_text(errors="replace")
    matched, differs = MATCH in text, MISMATCH in text
    if matched == differs:
        raise KitLvsError(f"{path}: LVS log states neither {MATCH!r} nor {MISMATCH!r} alone")
    return int(matched)


def read_report(path):
    """The kit's LVS database at `path`."""
    path = Path(path)
    if not path.is_file():
        raise KitLvsError(f"{path}: no LVS report")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise KitLvsError(f"{path}: unreadable LVS report: {error}") from None
    return database


def run_kit_lvs(gds, cell, netlist, run_dir, options=()):
    """(report, log, extracted netlist) of the kit's KLayout LVS of `cell` in `gds` against `netlist`."""
    check_inputs(gds, cell, netlist)
    script = run_lvs_script()
    python = interpreter()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report, log, extracted = outputs(gds, run_dir)

    # clear earlier outputs
    # A failed run leaves no new files, and results of an earlier run must not stand in for them.
    for stale in (report, log, extracted):
        stale.unlink(missing_ok=True)

    # run the kit's LVS
    command = [python, str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
               f"--topcell={cell}", f"--run_dir={run_dir}", "--run_mode=deep", *options]
    transcript = run_dir / "run_lvs.out"
    with open(transcript, "w") as stream:
        try:
            finished = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=run_dir)
        except OSError as error:
            raise KitLvsError(f"cannot start {python}: {error}") from None
    if finished.returncode != 0:
        raise KitLvsError(f"run_lvs.py exited with code {finished.returncode}; its output is in {transcript}")
    return report, log, extracted
