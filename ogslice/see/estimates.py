import math
import re

from ..checks.netlists import SUPPLIES, NetlistError, read_subckt, wiring_capacitance
from ..spice import NUMBER, SimulationError, run_ngspice, settled
from .strikes import LOAD_FF, Bench, StrikeError

MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
# A node's capacitance is the derivative of the charge on it by its own voltage, so each MOS terminal on the net
# adds its own diagonal term of PSP103's operating-point output and no term between terminals. PSP103 reports the
# intrinsic terms (cdd, cgg, css) apart from the overlap (cgdol, cgsol) and junction (cjd, cjs) capacitances,
# which ngspice gives after op as vectors such as @n.xdut.x1.nsg13_lv_nmos[cjd], scaled by m.
TERMINALS = {"drain": ("cdd", "cgdol", "cjd"), "gate": ("cgg", "cgdol", "cgsol"), "source": ("css", "cgsol", "cjs")}
PARAMETERS = ("cdd", "cgg", "css", "cgdol", "cgsol", "cjd", "cjs")


class EstimateError(SimulationError):
    pass


def extracted_capacitance(netlist, cell, nets):
    """{net: farads} of the capacitors on each net of `cell` in an extracted netlist."""
    if not nets:
        raise EstimateError("no net to estimate")
    try:
        subckt = read_subckt(netlist, cell)
        found = {net: wiring_capacitance(subckt, net) for net in nets}
    except NetlistError as error:
        raise EstimateError(str(error)) from None
    # every wire has some capacitance, so a net without any means a netlist extracted without it
    if bare := [net for net, farads in found.items() if not farads > 0]:
        raise EstimateError(f"{netlist}: {cell} has no capacitor on {', '.join(bare)}")
    return found


def mos_devices(subckt):
    """[(name, type, {terminal: net})] of the kit MOS devices of a subcircuit, which must hold nothing else but
    capacitors and resistors."""
    devices = []
    for element in subckt.elements:
        if element.name[0].upper() in "CR":
            continue
        if element.name[0].upper() != "X" or element.model.lower() not in MODELS or len(element.nodes) != 4:
            raise EstimateError(f"{subckt.name}: {element.name} is not a kit MOS device")
        drain, gate, source, bulk = element.nodes
        if bulk.upper() not in SUPPLIES:
            raise EstimateError(f"{subckt.name}: the bulk of {element.name} lies on {bulk}, not on a supply")
        signals = [net.upper() for net in (drain, gate, source) if net.upper() not in SUPPLIES]
        if len(set(signals)) != len(signals):
            # the self terms of two terminals on one net would miss the terms between them
            raise EstimateError(f"{subckt.name}: {element.name} has two terminals on one net")
        devices.append((element.name, element.model.lower(), {"drain": drain, "gate": gate, "source": source}))
    if not devices:
        raise EstimateError(f"{subckt.name} has no MOS device")
    return devices


def read_prints(text, names):
    """{name: value} of ngspice `print` lines, each name printed once as a finite number."""
    wanted = {name.lower() for name in names}
    found = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text):
        name = name.lower()
        if name not in wanted:
            continue
        if name in found:
            raise EstimateError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise EstimateError(f"{name} reads {value!r}, not a number")
        found[name] = float(value)
    if missing := sorted(wanted - set(found)):
        raise EstimateError(f"ngspice printed no {', '.join(missing[:3])}")
    return found


def device_capacitance(header, netlist, cell, holding, vdd, folder, executable="ngspice"):
    """{net: farads} of the MOS terminals on each net of `cell` but the supplies, from the capacitances that
    the model reports at the operating point while the cell holds `holding`. One ngspice run."""
    bench = Bench(header, netlist, cell, vdd, folder, executable=executable)
    devices = mos_devices(bench.subckt)
    nodes = {"VDD": "vdd", "VSS": "0"}

    def node(net):
        return nodes.get(net.upper()) or bench.probe(net)

    try:
        lines = bench.preamble(f"{cell} holding {holding.name}, capacitances at the operating point")
        lines += bench.drivers(holding)
    except StrikeError as error:
        raise EstimateError(str(error)) from None
    lines.append(f"xdut {' '.join(node(port) for port in bench.ports)} {bench.subckt.name}")
    lines.append(f"cload {holding.output.lower()} 0 {LOAD_FF}f")
    # an operating point takes .ic values only as a first guess and can settle between the rails, so the
    # storage nodes are set with .nodeset, which ngspice holds for a first solution and then lets go
    if held := holding.ic_nodes(bench.ports):
        lines.append(".nodeset " + " ".join(f"v({bench.probe(net)})={vdd if level else 0}"
                                            for net, level in held.items()))
    nets = bench.subckt.nets(without=())
    voltages = {net: f"v({node(net)})" for net in nets if node(net) != "0"}
    vectors = {name: {parameter: f"@n.xdut.{name.lower()}.n{model}[{parameter}]" for parameter in PARAMETERS}
               for name, model, _ in devices}
    wanted = [*voltages.values(), *(vector for device in vectors.values() for vector in device.values())]
    # full precision, so that the drain and source voltages order as they did in the model
    lines += [".control", "set num_threads=1", "set numdgt=17", "op",
              *(f"print {vector}" for vector in wanted),
              "quit", ".endc", ".end"]
    folder = bench.folder / f"{holding.name}_capacitance"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "capacitance.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    printed = read_prints(run_ngspice(deck_path, executable), wanted)
    volts = {net.upper(): printed[voltages[net].lower()] if net in voltages else 0.0 for net in nets}
    for net, level in holding.nodes.items():
        if net.upper() not in volts:
            raise EstimateError(f"{cell} has no net {net}")
        if not settled([volts[net.upper()]], level, vdd):
            raise EstimateError(f"{cell} does not hold {holding.name} at the operating point: {net} is at "
                                f"{volts[net.upper()]:.3f} V")

    total = {}
    for name, model, terminals in devices:
        value = {parameter: printed[vector.lower()] for parameter, vector in vectors[name].items()}
        # PSP103 calls the terminal at the lower potential of an nmos, or the higher of a pmos, its source and
        # reports the capacitances of that terminal under that name. At equal potentials it keeps the netlist's order.
        drain, source = (volts[terminals[end].upper()] for end in ("drain", "source"))
        if MODELS[model] * (drain - source) < 0:
            terminals = dict(terminals, drain=terminals["source"], source=terminals["drain"])
        for terminal, net in terminals.items():
            if net.upper() not in SUPPLIES:
                total[net] = total.get(net, 0.0) + sum(value[parameter] for parameter in TERMINALS[terminal])
    if wrong := [net for net, farads in total.items() if not farads > 0]:
        raise EstimateError(f"{cell}: the devices on {', '.join(wrong)} add up to no positive capacitance")
    return total


def charge_estimate(capacitance, vdd):
    """Q = C U, the first term of the reference paper's estimate of the critical charge."""
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise EstimateError(f"capacitance {capacitance} F is not a positive number")
    if not (math.isfinite(vdd) and vdd > 0):
        raise EstimateError(f"VDD {vdd} V is not a positive number")
    return capacitance * vdd
