from dataclasses import dataclass, field
from pathlib import Path

import pytest

SCHEMATIC = Path(__file__).parents[1] / "cells" / "ogslice_dice_latch_1.spice"
SUPPLIES = {"VDD", "VSS"}
NODES = ("X0", "X1", "X2", "X3")
PAIRS = (("X0", "X2"), ("X1", "X3"))
GATE_PINS = {"GATE_A": ("X0", "X1"), "GATE_B": ("X2", "X3")}
PORTS_WITHOUT_DIFFUSION = {"D", *GATE_PINS}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def kind(self):
        return "pmos" if "pmos" in self.model else "nmos"

    @property
    def diffusion(self):
        return {self.drain, self.source}

    def across(self, net):
        """The diffusion net opposite `net`."""
        return self.source if net == self.drain else self.drain


def read_devices(path):
    devices = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        name, drain, gate, source, bulk, model, *rest = words
        values = dict(word.split("=", 1) for word in rest)
        devices.append(Device(name, drain, gate, source, bulk, model, values))
    return devices


def diffusion_nets(devices):
    return {net for device in devices for net in device.diffusion} - SUPPLIES


def inverters(devices):
    """Output net to input net of every plain inverter."""
    found = {}
    for pmos in devices:
        if pmos.kind != "pmos" or pmos.source != "VDD":
            continue
        for nmos in devices:
            if nmos.kind == "nmos" and nmos.source == "VSS" and (nmos.drain, nmos.gate) == (pmos.drain, pmos.gate):
                found[pmos.drain] = pmos.gate
    return found


def nands(devices):
    """Output net to the input nets and the nmos series node of every two-input NAND.

    The series node must carry no diffusion but that of the two nmos in series.
    """
    found = {}
    outputs = {device.drain for device in devices if device.kind == "pmos" and device.source == "VDD"}
    for output in outputs:
        ups = [device for device in devices
               if device.kind == "pmos" and (device.drain, device.source) == (output, "VDD")]
        inputs = {device.gate for device in ups}
        if len(ups) != 2 or len(inputs) != 2:
            continue
        for first, second in stacks(devices, output, "nmos", "VSS"):
            middle = first.across(output)
            alone = {device for device in devices if middle in device.diffusion} == {first, second}
            if alone and {first.gate, second.gate} == inputs:
                found[output] = (inputs, middle)
    return found


def nand_clock_phases(devices):
    """Outputs of the NAND gates of GATE_A and GATE_B."""
    return {output for output, (inputs, _) in nands(devices).items() if inputs == set(GATE_PINS)}


def storage_devices(devices, node):
    """Devices with one diffusion on `node`, the other on a supply, gated by another storage node."""
    return [device for device in devices
            if node in device.diffusion and device.across(node) in SUPPLIES and device.gate in NODES]


def driver(devices, node):
    """Devices reached from `node` through source and drain, less its storage pair.

    The walk stops at the supplies and at the other storage nodes.
    """
    storage = set(storage_devices(devices, node))
    reached = set()
    frontier = [node]
    seen = {node}
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device in storage or device in reached or net not in device.diffusion:
                continue
            reached.add(device)
            other = device.across(net)
            if other not in seen and other not in SUPPLIES and other not in NODES:
                seen.add(other)
                frontier.append(other)
    return reached


def stacks(devices, output, kind, supply):
    """Two devices of one kind in series from `output` to `supply`: (output device, supply device)."""
    found = []
    for first in devices:
        if first.kind != kind or output not in first.diffusion:
            continue
        middle = first.across(output)
        if middle in SUPPLIES:
            continue
        for second in devices:
            if second is not first and second.kind == kind and second.diffusion == {middle, supply}:
                found.append((first, second))
    return found


def write_stacks(devices, node, kind, supply):
    """Every chain of devices of one kind in series from `node` to `supply`, as tuples from the node, leaving
    out the node's storage pair."""
    storage = set(storage_devices(devices, node))
    found = []

    def walk(net, chain):
        for device in devices:
            if device.kind != kind or device in storage or device in chain or net not in device.diffusion:
                continue
            other = device.across(net)
            if other == supply:
                found.append(chain + (device,))
            elif other not in SUPPLIES and other not in NODES:
                walk(other, chain + (device,))

    walk(node, ())
    return found


def data_of(stack):
    """The gate of a write stack that is neither a gate pin nor a clock phase."""
    gates = [device.gate for device in stack if device.gate not in GATE_PINS and device.gate not in {"GATE_BA", "GATE_BB"}]
    return gates[0] if len(gates) == 1 else None


def opened_by(stack, pin):
    """Whether `pin` high alone, with its data open, opens an nmos write stack."""
    return all(device.gate == pin or device.gate == data_of(stack) for device in stack)


def write_data(devices, node):
    """The data nets of the nmos write stacks of `node` that one gate pin alone opens."""
    return [data_of(stack) for stack in write_stacks(devices, node, "nmos", "VSS")
            if any(opened_by(stack, pin) for pin in GATE_PINS)]


def sense_of_d(devices, net):
    """True for D, False for an inverter of D, None for anything else."""
    if net == "D":
        return True
    return False if inverters(devices).get(net) == "D" else None


def terminal_nets(group):
    return {net for device in group for net in (device.drain, device.gate, device.source)}


def storage_violations(devices):
    problems = []
    for index, node in enumerate(NODES):
        pulls = sorted((device.kind, device.gate, device.across(node)) for device in devices
                       if device.drain == node and device.across(node) in SUPPLIES)
        expected = [("nmos", NODES[(index + 1) % 4], "VSS"), ("pmos", NODES[(index - 1) % 4], "VDD")]
        if pulls != expected:
            problems.append(f"{node} is held by {pulls}, not {expected}")
    return problems


def driver_violations(devices):
    """Each node has two clocked inverters: pmos stacks of its data and a clock phase, nmos stacks of its data
    and its gate pin at the node, the second nmos stack with the other gate pin in series."""
    problems = []
    phases = nand_clock_phases(devices)
    for node in NODES:
        ups = write_stacks(devices, node, "pmos", "VDD")
        downs = write_stacks(devices, node, "nmos", "VSS")
        if len(ups) != 2 or len(downs) != 2:
            problems.append(f"{node} has {len(ups)} pmos and {len(downs)} nmos write stacks")
            continue
        data = {data_of(stack) for stack in ups + downs}
        if len(data) != 1 or None in data:
            problems.append(f"{node} write drivers take {sorted(map(str, data))} as data")
        for stack in ups:
            if len(stack) != 2 or stack[0].drain != node or stack[0].gate not in phases:
                problems.append(f"{node} pmos write stack is clocked by {[device.gate for device in stack]}")
        lengths = sorted(len(stack) for stack in downs)
        pins = [{device.gate for device in stack} & set(GATE_PINS) for stack in sorted(downs, key=len)]
        if lengths != [2, 3] or any(stack[0].drain != node or stack[0].gate not in GATE_PINS for stack in downs):
            problems.append(f"{node} nmos write stacks are clocked by "
                            f"{[[device.gate for device in stack] for stack in downs]}")
        elif len(pins[0]) != 1 or pins[1] != set(GATE_PINS):
            problems.append(f"{node} nmos write stacks take the gate pins {[sorted(found) for found in pins]}")
        if driver(devices, node) != {device for stack in ups + downs for device in stack}:
            problems.append(f"{node} write drivers have devices other than their clocked inverters")
    for first, second in PAIRS:
        shared = diffusion_nets(driver(devices, first)) & diffusion_nets(driver(devices, second))
        if shared:
            problems.append(f"drivers of {first} and {second} share diffusion on {sorted(shared)}")
    return problems


def diffusion_violations(devices):
    problems = []
    diffused = diffusion_nets(devices)
    for first, second in PAIRS:
        shared = terminal_nets(driver(devices, first)) & terminal_nets(driver(devices, second)) & diffused
        if shared:
            problems.append(f"drivers of {first} and {second} both connect to {sorted(shared)}")
    return problems


def phase_violations(devices):
    problems = []
    phases = nand_clock_phases(devices)
    for first, second in PAIRS:
        gates = [{device.gate for device in driver(devices, node)} & phases for node in (first, second)]
        if gates[0] & gates[1]:
            problems.append(f"drivers of {first} and {second} both take {sorted(gates[0] & gates[1])}")
    return problems


def pin_violations(devices):
    problems = []
    for pin, written in GATE_PINS.items():
        opened = {node: [stack for stack in write_stacks(devices, node, "nmos", "VSS") if opened_by(stack, pin)]
                  for node in NODES}
        clocked = [node for node in NODES if opened[node]]
        if clocked != list(written):
            problems.append(f"{pin} alone opens nmos write stacks of {clocked}, not {list(written)}")
        if any(len(opened[node]) > 1 for node in NODES):
            problems.append(f"{pin} alone opens more than one nmos write stack of a node")
        # one pin alone opens an nmos half of both its nodes, so D must oppose exactly one of them
        data = [data_of(stack) for node in written for stack in opened[node]]
        senses = [sense_of_d(devices, net) for net in data]
        if len(senses) != 2 or set(senses) != {True, False}:
            problems.append(f"drivers of {' and '.join(written)} take {data}, not D in opposite senses")
        for first, second in PAIRS:
            if opened[first] and opened[second]:
                problems.append(f"{pin} alone opens write stacks of both {first} and {second}")
    return problems


def planted(tmp_path, *edits):
    text = SCHEMATIC.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not once in the schematic"
        text = text.replace(old, new)
    path = tmp_path / SCHEMATIC.name
    path.write_text(text)
    return read_devices(path)


@pytest.fixture(scope="module")
def devices():
    return read_devices(SCHEMATIC)


def test_parser_reads_every_device(devices):
    assert len(devices) == 62
    assert len({device.name for device in devices}) == len(devices)
    first = devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk, first.model) == (
        "XPS0", "X0", "X3", "VDD", "VDD", "sg13_lv_pmos")
    assert first.values == {"w": "0.44u", "l": "0.13u", "ng": "1", "m": "1"}


def test_storage_nodes_are_cross_coupled(devices):
    assert storage_violations(devices) == []


def test_each_node_has_its_own_write_driver(devices):
    assert driver_violations(devices) == []
    for node in NODES:
        assert node in diffusion_nets(driver(devices, node))


def test_clock_phases_are_nands_of_both_gate_pins(devices):
    both = {"GATE_A", "GATE_B"}
    assert nands(devices) == {"GATE_BA": (both, "GATE_BA_N"), "GATE_BB": (both, "GATE_BB_N")}
    assert nand_clock_phases(devices) == {"GATE_BA", "GATE_BB"}


def test_no_diffusion_net_on_both_drivers_of_a_pair(devices):
    assert diffusion_violations(devices) == []
    assert not PORTS_WITHOUT_DIFFUSION & diffusion_nets(devices)
    # D reaches the drivers of X1 and X3, and each gate pin the drivers of all four nodes, none with diffusion
    shared = terminal_nets(driver(devices, "X1")) & terminal_nets(driver(devices, "X3"))
    assert shared - SUPPLIES == {"D", "GATE_A", "GATE_B"}
    shared = terminal_nets(driver(devices, "X0")) & terminal_nets(driver(devices, "X2"))
    assert shared - SUPPLIES == {"GATE_A", "GATE_B"}


def test_no_clock_phase_on_both_drivers_of_a_pair(devices):
    assert phase_violations(devices) == []


def test_each_gate_pin_writes_one_node_of_each_pair(devices):
    assert pin_violations(devices) == []
    # inside the cell each pin drives the two phase NANDs, the nmos clock devices of its own two nodes and the
    # series device of the other two nodes' second drivers, nothing else
    gated = {pin: {device.name for device in devices if device.gate == pin} for pin in GATE_PINS}
    assert gated == {"GATE_A": {"XPGAA", "XNGAA", "XPGBA", "XNGBA", "XNW0B", "XNW1B", "XNW0B2", "XNW1B2",
                                "XNW2C2", "XNW3C2"},
                     "GATE_B": {"XPGAB", "XNGAB", "XPGBB", "XNGBB", "XNW2B", "XNW3B", "XNW2B2", "XNW3B2",
                                "XNW0C2", "XNW1C2"}}
    assert {node: write_data(devices, node) for node in NODES} == {"X0": ["DB0"], "X1": ["D"], "X2": ["DB2"],
                                                                   "X3": ["D"]}


def test_output_follows_a_c_element_of_x0_and_x2(devices):
    c_element = inverters(devices)["Q"]
    ups = stacks(devices, c_element, "pmos", "VDD")
    downs = stacks(devices, c_element, "nmos", "VSS")
    assert len(ups) == 1 and len(downs) == 1
    for stack in (ups[0], downs[0]):
        assert {device.gate for device in stack} == {"X0", "X2"}


def test_shared_clock_phase_fails_the_phase_rule(tmp_path):
    devices = planted(tmp_path, ("XPW2B X2 GATE_BB W2P", "XPW2B X2 GATE_BA W2P"))
    assert driver_violations(devices) == []
    assert pin_violations(devices) == []
    assert phase_violations(devices) == ["drivers of X0 and X2 both take ['GATE_BA']"]


def test_shared_data_complement_fails_the_diffusion_rule(tmp_path):
    devices = planted(tmp_path, ("XPW2A W2P DB2 VDD", "XPW2A W2P DB0 VDD"), ("XNW2A W2N DB2 VSS", "XNW2A W2N DB0 VSS"),
                      ("XPW2A2 W2P2 DB2 VDD", "XPW2A2 W2P2 DB0 VDD"), ("XNW2A2 W2N2 DB2 W2N3", "XNW2A2 W2N2 DB0 W2N3"))
    assert driver_violations(devices) == []
    assert phase_violations(devices) == []
    assert pin_violations(devices) == []
    assert diffusion_violations(devices) == ["drivers of X0 and X2 both connect to ['DB0']"]


def test_gate_a_on_the_x2_clock_device_fails_the_pin_rule(tmp_path):
    devices = planted(tmp_path, ("XNW2B X2 GATE_B W2N", "XNW2B X2 GATE_A W2N"))
    assert driver_violations(devices) == []
    assert phase_violations(devices) == []
    assert diffusion_violations(devices) == []
    assert pin_violations(devices) == ["GATE_A alone opens nmos write stacks of ['X0', 'X1', 'X2'], not ['X0', 'X1']",
                                       "GATE_A alone opens write stacks of both X0 and X2",
                                       "GATE_B alone opens nmos write stacks of ['X3'], not ['X2', 'X3']",
                                       "drivers of X2 and X3 take ['D'], not D in opposite senses"]


def test_data_of_one_sense_on_a_pin_fails_the_pin_rule(tmp_path):
    # with DB0 on X1's driver as well, GATE_A alone would pull X0 and X1 down together while D is low
    devices = planted(tmp_path, ("XPW1A W1P D VDD", "XPW1A W1P DB0 VDD"), ("XNW1A W1N D VSS", "XNW1A W1N DB0 VSS"),
                      ("XPW1A2 W1P2 D VDD", "XPW1A2 W1P2 DB0 VDD"), ("XNW1A2 W1N2 D W1N3", "XNW1A2 W1N2 DB0 W1N3"))
    assert driver_violations(devices) == []
    assert phase_violations(devices) == []
    assert diffusion_violations(devices) == []
    assert pin_violations(devices) == ["drivers of X0 and X1 take ['DB0', 'DB0'], not D in opposite senses"]


def test_phase_that_one_pin_pulls_low_is_no_nand(tmp_path):
    # GATE_A on both nmos of GATE_BB's stack would let GATE_A alone open the pmos halves of X2 and X3
    devices = planted(tmp_path, ("XNGBB GATE_BB GATE_B GATE_BB_N", "XNGBB GATE_BB GATE_A GATE_BB_N"))
    assert nand_clock_phases(devices) == {"GATE_BA"}
    # each node's two pmos stacks are both clocked by GATE_BB, which is no longer a phase
    assert driver_violations(devices) == ["X2 pmos write stack is clocked by ['GATE_BB', 'DB2']"] * 2 + [
        "X3 pmos write stack is clocked by ['GATE_BB', 'D']"] * 2


def test_second_driver_without_the_other_pin_fails_the_pin_rule(tmp_path):
    # without its device on GATE_B, X0's second driver opens with GATE_A alone, and the hold bench found the
    # node that D opposes pulled past VDD/2 with both drivers open
    devices = planted(tmp_path, ("XNW0A2 W0N2 DB0 W0N3 VSS", "XNW0A2 W0N2 DB0 VSS VSS"),
                      ("XNW0C2 W0N3 GATE_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n", ""))
    assert driver_violations(devices) == ["X0 nmos write stacks are clocked by [['GATE_A', 'DB0'], ['GATE_A', 'DB0']]"]
    assert pin_violations(devices) == ["GATE_A alone opens more than one nmos write stack of a node",
                                       "drivers of X0 and X1 take ['DB0', 'DB0', 'D'], not D in opposite senses"]
