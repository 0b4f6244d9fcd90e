import os
import re
import shutil
import subprocess
from pathlib import Path

from .tech import KIT, KitError, kit_path, pdk_root

NGSPICE_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|could not find|unknown subckt|too (few|many) parameters|"
    r"is not a valid .* line|undefined parameter|measure .*failed|ic on non-existent node",
    re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Exception):
    pass


def kit_file(*parts):
    """A file of the kit's ngspice set-up."""
    try:
        path = kit_path().joinpath("libs.tech", "ngspice", *parts)
    except KitError as error:
        raise SimulationError(str(error)) from None
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    return path


def spiceinit(folder, environment):
    """Copy the kit's start-up file into `folder` when no other one is set, so the OSDI models load."""
    if environment.get("SPICE_USERINIT_DIR"):
        return
    shutil.copyfile(kit_file(".spiceinit"), Path(folder, ".spiceinit"))
    # the kit's start-up file finds its models through $PDK, which may name another kit here
    environment.update(PDK_ROOT=str(pdk_root()), PDK=KIT)


def run_ngspice(deck_path, executable="ngspice"):
    """Run one deck in batch mode on one thread in its own folder and return its log's text."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    spiceinit(folder, environment)
    log = deck_path.with_suffix(".log")
    try:
        with open(log, "w") as stream:
            done = subprocess.run([executable, "-b", deck_path.name], cwd=folder, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError(f"{executable} is not on the PATH") from None
    text = log.read_text(errors="replace")
    if found := NGSPICE_ERRORS.search(text):
        raise SimulationError(f"ngspice failed ({found.group(0).strip()}); see {log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode}; see {log}")
    return text
