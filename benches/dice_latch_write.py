import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ogslice.spice import NUMBER, kit_inverter, required, run_ngspice, settled
from ogslice.spice import SimulationError as BenchError

CELL = "ogslice_dice_latch_1"
PORTS = ("D", "GATE", "Q", "VDD", "VSS")

# The shortest GATE pulse, 50 % to 50 %, that the latch must accept at every corner. On the netlist that
# signoff extracts from the 20-site layout, the least pulse that wrote both values, in 25 ps steps, was 425 ps
# at ss 1.08 V at -40, 125 and 150 C and 400 ps at ss 27 C, and 250 to 300 ps at tt. 450 ps keeps one step
# above the worst of them. The write drivers have one finger each.
GATE_PULSE_PS = 450
RESTORE_PULSE_PS = 1000
EDGE_PS = 50
SETUP_PS = 400
HOLD_PS = 400
SETTLE_FROM_PS = 1000
SETTLE_TO_PS = 1500
STOP_AFTER_PS = 100
LOAD_FF = 5
STEP_PS = 5
RELTOL = 1e-4

PROBES = {"X0": "v(xdut.x0)", "X1": "v(xdut.x1)", "X2": "v(xdut.x2)", "X3": "v(xdut.x3)", "Q": "v(q)"}
FOLLOWS_D = {"X0": True, "X1": False, "X2": True, "X3": False, "Q": True}


@dataclass(frozen=True)
class Write:
    name: str
    value: bool
    width_ps: float
    gate_rise_ps: float
    judged: bool

    @property
    def settle_from_ps(self):
        return self.gate_rise_ps + self.width_ps + SETTLE_FROM_PS

    @property
    def settle_to_ps(self):
        return self.gate_rise_ps + self.width_ps + SETTLE_TO_PS

    def level(self, node):
        """The logic level that `node` holds once this write has settled."""
        return FOLLOWS_D[node] == self.value


def schedule(width_ps=GATE_PULSE_PS):
    """The writes, the D and GATE edges as (ps, rising) at 50 %, and the stop time in ps.

    The latch starts holding 0 and takes a short write of 1, a long write of 1 that restores 1
    whatever the short one left, and a short write of 0. D turns a setup time before each GATE
    pulse where it changes, and turns back a hold time after it, so every settled state is judged
    with D opposite to it."""
    if not EDGE_PS <= width_ps <= SETTLE_FROM_PS:
        raise BenchError(f"a GATE pulse of {width_ps} ps is outside {EDGE_PS} to {SETTLE_FROM_PS} ps")
    writes, d_edges, gate_edges = [], [], []
    data, start = False, 0.0
    for name, value, width, judged in (("w1", True, width_ps, True), ("r1", True, RESTORE_PULSE_PS, False),
                                       ("w0", False, width_ps, True)):
        if data != value:
            d_edges.append((start + EDGE_PS, value))
        write = Write(name, value, width, start + EDGE_PS + SETUP_PS, judged)
        writes.append(write)
        gate_edges += [(write.gate_rise_ps, True), (write.gate_rise_ps + width, False)]
        d_edges.append((write.gate_rise_ps + width + HOLD_PS, not value))
        data, start = not value, write.settle_to_ps
    # ngspice 45 aborted some runs at a stop time on the 2 ps step grid with "Timestep too small";
    # every trial with the stop half a step off the grid ran to the end.
    return writes, d_edges, gate_edges, start + STOP_AFTER_PS + STEP_PS / 2


def ramps(edges, vdd):
    """PWL points of a signal that crosses 50 % at each edge (ps, rising), starting opposite its first edge."""
    points = [(0.0, 0.0 if edges[0][1] else vdd)]
    for time, rising in edges:
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(time - EDGE_PS / 2, low), (time + EDGE_PS / 2, high)]
    return " ".join(f"{time:g}p {volts:g}" for time, volts in points)


def subckt_ports(path, cell=CELL):
    """The ports of `cell` in a netlist file, in order."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path}: no netlist")
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{path}: no .subckt {cell}")


def measure_name(write, node, kind):
    return f"{write.name}_{node.lower()}_{kind}"


def deck(header, netlist, vdd, width_ps=GATE_PULSE_PS):
    """The ngspice deck of every write in one transient, and its writes."""
    ports = subckt_ports(netlist)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchError(f"{netlist}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    writes, d_edges, gate_edges, stop_ps = schedule(width_ps)
    nets = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
    lines = [
        f"* {CELL} write, GATE pulse {width_ps} ps",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".options reltol={RELTOL}",
        f"vsupply vdd 0 {vdd}",
        # GATE is an ideal ramp, so the pulse width is the one stated
        f"vgate gate 0 pwl({ramps(gate_edges, vdd)})",
        # D comes from an inverter of sg13g2_inv_1's size, its input an ideal ramp
        f"vdata d_bar 0 pwl({ramps([(time, not rising) for time, rising in d_edges], vdd)})",
        *kit_inverter("drive", "d", "d_bar"),
        f"xdut {' '.join(nets[port.upper()] for port in ports)} {CELL}",
        f"cload q 0 {LOAD_FF}f",
        # without uic these values hold only for the operating point, so the latch starts holding 0
        f".ic v(xdut.x0)=0 v(xdut.x1)={vdd} v(xdut.x2)=0 v(xdut.x3)={vdd}",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop_ps:g}p 0 {STEP_PS}p",
    ]
    lines += [f"meas tran {measure_name(write, node, kind)} {kind} {probe} "
              f"from={write.settle_from_ps:g}p to={write.settle_to_ps:g}p"
              for write in writes for node, probe in PROBES.items() for kind in ("min", "max")]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", writes


def read_measures(text, names):
    """The value of each named measurement in an ngspice log; each must appear once, as one finite number."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        name = name.lower()
        if name in names:
            if name in found:
                raise BenchError(f"measurement {name} printed twice")
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BenchError(f"measurement {name} reads {value!r}, not a number")
            found[name] = float(value)
    if missing := sorted(name for name in names if name not in found):
        raise BenchError(f"ngspice printed no {', '.join(missing[:4])}{' and more' * (len(missing) > 4)}")
    return found


def judge(write, measures, vdd):
    """The nodes that did not settle at their level after `write`, each with its worst voltage."""
    wrong = {}
    for node in PROBES:
        volts = [measures[measure_name(write, node, kind)] for kind in ("min", "max")]
        if not settled(volts, write.level(node), vdd):
            wrong[node] = min(volts) if write.level(node) else max(volts)
    return wrong


def outcome(writes, measures, vdd):
    """{write name: {node: volts}} of the nodes off their rail after each judged write.

    A judged write whose previous write left the latch off its rail did not start from the opposite
    value, so those nodes count against it too, under "NODE before"."""
    results, before = {}, {}
    for write in writes:
        wrong = judge(write, measures, vdd)
        if write.judged:
            results[write.name] = {**{f"{node} before": volts for node, volts in before.items()}, **wrong}
        before = wrong
    return results


def count_failures(results):
    """The number of writes with at least one node off its rail, given {write: {node: volts}}."""
    return sum(1 for wrong in results.values() if wrong)


def run(header, netlist, vdd, folder, width_ps=GATE_PULSE_PS, executable="ngspice"):
    """Every write in one ngspice run: ({write name: {node: volts}} of the failed nodes, ngspice runs)."""
    header = Path(header)
    if not header.is_file() or header.stat().st_size == 0:
        raise BenchError(f"{header}: no header")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, writes = deck(header.resolve(), Path(netlist).resolve(), vdd, width_ps)
    deck_path = folder / "dice_latch_write.sp"
    deck_path.write_text(text)
    log = run_ngspice(deck_path, executable)
    measures = read_measures(log, {measure_name(write, node, kind)
                                   for write in writes for node in PROBES for kind in ("min", "max")})
    return outcome(writes, measures, vdd), 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write both values into {CELL} with a short GATE pulse")
    parser.add_argument("--width-ps", type=float, default=GATE_PULSE_PS, help="GATE pulse width, 50 %% to 50 %%")
    options = parser.parse_args(argv)
    try:
        vdd = float(required(os.environ, "SIGNOFF_VDD"))
        if not vdd > 0:
            raise BenchError(f"SIGNOFF_VDD is {vdd}")
        results, runs = run(required(os.environ, "SIGNOFF_HEADER"), required(os.environ, "SIGNOFF_NETLIST"), vdd,
                            required(os.environ, "SIGNOFF_DIR"), options.width_ps)
    except (BenchError, ValueError) as error:
        print(f"dice_latch_write: {error}", file=sys.stderr)
        return 1
    for name, wrong in results.items():
        for node, volts in wrong.items():
            print(f"dice_latch_write: {name} failed, {node} at {volts:.3f} V", file=sys.stderr)
    print(f"write_failures = {count_failures(results)}")
    print(f"ngspice_runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
