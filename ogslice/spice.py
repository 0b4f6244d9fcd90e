import math
import os
import re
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


def kit_header(process, temp, vdd):
    """Header lines like signoff's, from the kit's model library, for runs outside signoff."""
    return f".lib {kit_file('models', 'cornerMOSlv.lib')} mos_{process}\n.temp {temp}\n.param vdd={vdd}\n"


def spiceinit(folder, environment):
    """Write the kit's start-up file into `folder` when no other one is set, so the OSDI models load, and hold
    ngspice to one thread."""
    if environment.get("SPICE_USERINIT_DIR"):
        return
    # ngspice built with OpenMP evaluates devices on num_threads threads, 2 unless set, and ignores
    # OMP_NUM_THREADS; two runs of two threads each on two cores ran up to ten times slower than one thread each
    text = kit_file(".spiceinit").read_text()
    Path(folder, ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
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


RAIL_FRACTION = 0.1

# the devices of sg13g2_inv_1, for benches that drive a cell's inputs as a kit cell would
KIT_INVERTER = {"nmos": 0.74, "pmos": 1.12}


def kit_inverter(name, output, input, supply="vdd", ground="0"):
    """SPICE lines of an inverter with the kit's sg13g2_inv_1 device sizes."""
    return [f"x{name}p {output} {input} {supply} {supply} sg13_lv_pmos w={KIT_INVERTER['pmos']}u l=0.13u ng=1 m=1",
            f"x{name}n {output} {input} {ground} {ground} sg13_lv_nmos w={KIT_INVERTER['nmos']}u l=0.13u ng=1 m=1"]


def settled(volts, level, vdd):
    """Whether every voltage seen in a judging window lies within 10 % of VDD of the rail of `level`."""
    volts = list(volts)
    if not volts:
        raise SimulationError("no voltage to judge")
    if not all(math.isfinite(value) for value in volts):
        raise SimulationError("a voltage to judge is not a finite number")
    rail = vdd if level else 0.0
    return all(abs(value - rail) <= RAIL_FRACTION * vdd for value in volts)


def required(environment, name):
    value = environment.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set")
    return value
