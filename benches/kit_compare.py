import argparse
import copy
import dataclasses
import datetime
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ogslice.characterise.cell import Budget, Characteriser, read_description
from ogslice.characterise.decks import ROOT, corners
from ogslice.characterise.tables import CONSTRAINT_SLEWS, LOADS, SLEWS, Table, worst
from ogslice.characterise.waves import MeasureError
from ogslice.spice import SimulationError
from ogslice.tech import KitError, kit_path

PROGRAM = ".venv/bin/python benches/kit_compare.py"
DESCRIPTIONS = ROOT / "benches" / "kit"
# the one point: delays and energies at the second slew and load of the grid, setup and hold with data and
# gate at the first slew, which is also the edge of the pulses
DELAY_SLEW = SLEWS[1]
DELAY_LOAD = LOADS[1]
CONSTRAINT_SLEW = CONSTRAINT_SLEWS[0]
# the pulse widths are also read at the slowest slew, where they are longest
SLOWEST = CONSTRAINT_SLEWS[-1]
POINT = {"input_net_transition": DELAY_SLEW, "input_transition_time": DELAY_SLEW,
         "total_output_net_capacitance": DELAY_LOAD, "related_pin_transition": CONSTRAINT_SLEW,
         "constrained_pin_transition": CONSTRAINT_SLEW}
# the kit's nearest corner to each of ours
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_NETLIST = "sg13g2_stdcell.spice"
LIBRARY_UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1,pf"}
# Liberty's ns, pF, pJ and pW as shown in the pages
SHOWN_UNITS = {"delay": ("ps", 1e3), "setup": ("ps", 1e3), "hold": ("ps", 1e3), "pulse": ("ps", 1e3),
               "capacitance": ("fF", 1e3), "energy": ("fJ", 1e3), "leakage": ("pW", 1.0),
               "max_capacitance": ("fF", 1e3)}
# transients of one kit cell at one corner
MOST_TRANSIENTS = 400


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    """Where one figure of a cell is found. `edges` are the output edges of a delay or energy, the data edges
    of a constraint, the edges of a capacitance, and for a pulse rise for a high pulse and fall for a low
    one. `timing` is the timing_type of an arc or a constraint."""
    kind: str
    pins: tuple = ()
    edges: tuple = ("rise", "fall")
    timing: str = ""
    slew: float = CONSTRAINT_SLEW


@dataclass(frozen=True)
class Figure:
    name: str
    beside: str
    ours: Reading
    kit: Reading

    @property
    def unit(self):
        return SHOWN_UNITS[self.ours.kind][0]


@dataclass(frozen=True)
class Comparison:
    cell: str
    kit: str
    figures: tuple


LATCH = Comparison("ogslice_dice_latch_1", "sg13g2_dlhq_1", (
    Figure("D to Q delay", "D to Q delay",
           Reading("delay", ("D",), timing="combinational"), Reading("delay", ("D",), timing="combinational")),
    Figure("GATE_A and GATE_B to Q delay", "GATE to Q delay",
           Reading("delay", ("GATE_A", "GATE_B"), timing="rising_edge"),
           Reading("delay", ("GATE",), timing="rising_edge")),
    Figure("setup of D", "setup of D",
           Reading("setup", ("D",), timing="setup_falling"), Reading("setup", ("D",), timing="setup_falling")),
    Figure("hold of D", "hold of D",
           Reading("hold", ("D",), timing="hold_falling"), Reading("hold", ("D",), timing="hold_falling")),
    Figure("least pulse on GATE_A and GATE_B", "least pulse on GATE",
           Reading("pulse", ("GATE_A", "GATE_B"), ("rise",)), Reading("pulse", ("GATE",), ("rise",))),
    Figure(f"least pulse on GATE_A and GATE_B at {SLOWEST} ns slew", f"least pulse on GATE at {SLOWEST} ns slew",
           Reading("pulse", ("GATE_A", "GATE_B"), ("rise",), slew=SLOWEST),
           Reading("pulse", ("GATE",), ("rise",), slew=SLOWEST)),
    Figure("max_capacitance of Q", "max_capacitance of Q", Reading("max_capacitance"), Reading("max_capacitance")),
    Figure("capacitance of D", "capacitance of D", Reading("capacitance", ("D",)), Reading("capacitance", ("D",))),
    Figure("capacitance of GATE_A or GATE_B", "capacitance of GATE",
           Reading("capacitance", ("GATE_A", "GATE_B")), Reading("capacitance", ("GATE",))),
    Figure("energy of D to Q", "energy of D to Q",
           Reading("energy", ("D",), timing="combinational"), Reading("energy", ("D",), timing="combinational")),
    Figure("energy of GATE_A and GATE_B to Q", "energy of GATE to Q",
           Reading("energy", ("GATE_A", "GATE_B"), timing="rising_edge"),
           Reading("energy", ("GATE",), timing="rising_edge")),
    Figure("leakage", "leakage", Reading("leakage"), Reading("leakage")),
))

SRLATCH = Comparison("ogslice_dice_srlatch_1", "sg13g2_dllrq_1", (
    Figure("SA and SB to Q delay, preset", "D to Q delay, Q rising",
           Reading("delay", ("SA", "SB"), ("rise",), "preset"),
           Reading("delay", ("D",), ("rise",), "combinational")),
    Figure("RESET_BA and RESET_BB to Q delay, clear", "RESET_B to Q delay, clear",
           Reading("delay", ("RESET_BA", "RESET_BB"), ("fall",), "clear"),
           Reading("delay", ("RESET_B",), ("fall",), "clear")),
    Figure("least high pulse on SA and SB", "least low pulse on GATE_N",
           Reading("pulse", ("SA", "SB"), ("rise",)), Reading("pulse", ("GATE_N",), ("fall",))),
    Figure("least low pulse on RESET_BA and RESET_BB", "least low pulse on RESET_B",
           Reading("pulse", ("RESET_BA", "RESET_BB"), ("fall",)), Reading("pulse", ("RESET_B",), ("fall",))),
    Figure(f"least high pulse on SA and SB at {SLOWEST} ns slew", f"least low pulse on GATE_N at {SLOWEST} ns slew",
           Reading("pulse", ("SA", "SB"), ("rise",), slew=SLOWEST),
           Reading("pulse", ("GATE_N",), ("fall",), slew=SLOWEST)),
    Figure(f"least low pulse on RESET_BA and RESET_BB at {SLOWEST} ns slew",
           f"least low pulse on RESET_B at {SLOWEST} ns slew",
           Reading("pulse", ("RESET_BA", "RESET_BB"), ("fall",), slew=SLOWEST),
           Reading("pulse", ("RESET_B",), ("fall",), slew=SLOWEST)),
    Figure("max_capacitance of Q", "max_capacitance of Q", Reading("max_capacitance"), Reading("max_capacitance")),
    Figure("capacitance of SA or SB", "capacitance of D",
           Reading("capacitance", ("SA", "SB")), Reading("capacitance", ("D",))),
    Figure("capacitance of RESET_BA or RESET_BB", "capacitance of RESET_B",
           Reading("capacitance", ("RESET_BA", "RESET_BB")), Reading("capacitance", ("RESET_B",))),
    Figure("energy of SA and SB to Q, preset", "energy of D to Q, Q rising",
           Reading("energy", ("SA", "SB"), ("rise",), "preset"),
           Reading("energy", ("D",), ("rise",), "combinational")),
    Figure("energy of RESET_BA and RESET_BB to Q, clear", "energy of RESET_B to Q, clear",
           Reading("energy", ("RESET_BA", "RESET_BB"), ("fall",), "clear"),
           Reading("energy", ("RESET_B",), ("fall",), "clear")),
    Figure("leakage", "leakage", Reading("leakage"), Reading("leakage")),
))

COMPARISONS = {comparison.cell: comparison for comparison in (LATCH, SRLATCH)}


def greater(values):
    """The greater of the values found for a figure's edges and pins, the one that binds."""
    values = list(values)
    if not values:
        raise CompareError("no value to choose from")
    for value in values:
        if not math.isfinite(value):
            raise CompareError(f"a value of {value} is not a finite number")
    return max(values)


# reading Liberty

def name(value):
    return str(value).strip('"')


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no Liberty")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        # the parser raises its own errors, and plain ones for a file it cannot tokenise
        raise CompareError(f"{path}: unreadable Liberty ({error})") from None
    for key, unit in LIBRARY_UNITS.items():
        value = library.get_attribute(key)
        found = ",".join(name(part) for part in value) if isinstance(value, list) else name(value)
        if found.lower() != unit.lower():
            raise CompareError(f"{path}: {key} is {found}, where {unit} is read")
    return library


def find_cell(library, cell):
    found = [group for group in library.get_groups("cell") if name(group.args[0]) == cell]
    if len(found) != 1:
        raise CompareError(f"{name(library.args[0])}: {len(found)} cells named {cell}")
    return found[0]


def find_pin(cell, pin):
    found = [group for group in cell.get_groups("pin") if name(group.args[0]) == pin]
    if len(found) != 1:
        raise CompareError(f"{name(cell.args[0])}: {len(found)} pins named {pin}")
    return found[0]


def number(group, key):
    value = group.get_attribute(key)
    if value is None:
        raise CompareError(f"{group.group_name} {name(group.args[0])}: no {key}")
    return float(value)


def templates(library):
    return {name(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
            for group in library.get_groups(kind)}


def lookup(library, table, point=POINT):
    """A table's value at the stated point, each axis given by its template's variable, interpolated
    bilinearly inside the grid by Table.lookup, which refuses a point outside it."""
    template = templates(library).get(name(table.args[0]))
    if template is None:
        raise CompareError(f"{table.group_name}: no template {name(table.args[0])}")
    axes = []
    for count in (1, 2):
        variable = template.get_attribute(f"variable_{count}")
        if variable is None:
            break
        key = f"index_{count}"
        source = table if table.get_attribute(key) is not None else template
        if source.get_attribute(key) is None:
            raise CompareError(f"{table.group_name} ({name(table.args[0])}): no {key}")
        if name(variable) not in point:
            raise CompareError(f"{table.group_name}: the stated point gives no {name(variable)}")
        axes.append((point[name(variable)], tuple(float(value) for value in source.get_array(key).flatten())))
    values = table.get_array("values").tolist()
    if len(axes) == 1:
        # Table has two axes, so a table of one is given a second of two equal columns
        return Table(axes[0][1], (0.0, 1.0), [[value, value] for value in values[0]]).lookup(axes[0][0], 0.0)
    if len(axes) == 2:
        return Table(axes[0][1], axes[1][1], values).lookup(axes[0][0], axes[1][0])
    raise CompareError(f"{table.group_name} ({name(table.args[0])}): a table without axes")


def tables(library, groups, what, key, point=POINT):
    """The value at the stated point of each table `key` in `groups`, failing where there is none."""
    found = [lookup(library, table, point) for group in groups for table in group.get_groups(key)]
    if not found:
        raise CompareError(f"no {key} table of {what}")
    return found


def liberty_figure(library, cell, output, reading):
    """One figure of a cell from its Liberty at the stated point, in Liberty's units; every pin and edge of
    the reading must be found, and the greater of their values is the figure."""
    title = name(cell.args[0])
    if reading.kind == "leakage":
        return number(cell, "cell_leakage_power")
    if reading.kind == "max_capacitance":
        return number(find_pin(cell, output), "max_capacitance")
    values = []
    for pin in reading.pins:
        what = f"{title} {pin}"
        if reading.kind == "capacitance":
            values += [number(find_pin(cell, pin), f"{edge}_capacitance") for edge in reading.edges]
        elif reading.kind == "delay":
            arcs = [group for group in find_pin(cell, output).get_groups("timing")
                    if name(group.get_attribute("related_pin")) == pin
                    and name(group.get_attribute("timing_type")) == reading.timing]
            for edge in reading.edges:
                values += tables(library, arcs, f"{what} to {output}, {reading.timing}", f"cell_{edge}")
        elif reading.kind == "energy":
            powers = [group for group in find_pin(cell, output).get_groups("internal_power")
                      if name(group.get_attribute("related_pin")) == pin]
            for edge in reading.edges:
                values += tables(library, powers, f"{what} to {output}", f"{edge}_power")
        elif reading.kind in ("setup", "hold"):
            checks = [group for group in find_pin(cell, pin).get_groups("timing")
                      if name(group.get_attribute("timing_type")) == reading.timing]
            for edge in reading.edges:
                values += tables(library, checks, f"{what}, {reading.timing}", f"{edge}_constraint")
        elif reading.kind == "pulse":
            group = find_pin(cell, pin)
            for edge in reading.edges:
                attribute = "min_pulse_width_high" if edge == "rise" else "min_pulse_width_low"
                if group.get_attribute(attribute) is not None:
                    values.append(number(group, attribute))
                    continue
                checks = [timing for timing in group.get_groups("timing")
                          if name(timing.get_attribute("timing_type")) == "min_pulse_width"]
                values += tables(library, checks, f"{what}, min_pulse_width", f"{edge}_constraint",
                                 dict(POINT, constrained_pin_transition=reading.slew))
        else:
            raise CompareError(f"no reading of a {reading.kind}")
    return greater(values)


# the bench on the kit's netlist

def find_entry(entries, match, what):
    found = [(index, entry) for index, entry in enumerate(entries) if match(entry)]
    if len(found) != 1:
        raise CompareError(f"{len(found)} entries of the description fit {what}")
    return found[0]


class KitBench:
    """The characteriser's own procedures on one kit cell at one corner, each at the one point."""

    def __init__(self, description, netlist, corner, folder):
        self.cell = description
        self.worker = Characteriser(description, netlist, corner, folder, Budget(MOST_TRANSIENTS))
        self.leakage = None
        self.powers = {}

    def arc(self, index, arc):
        """Delay and energy of each output edge, the slowest side state chosen, by output edge; the energy less
        that of the pins' same edge with the output held, as Characteriser.without_held takes it."""
        points, plans = [], []
        for side in arc["sides"]:
            point, measured = self.worker.arc_point(arc, side, DELAY_SLEW, DELAY_LOAD)
            points.append(point)
            plans.append(measured)
        waves = self.worker.run(points, f"arc{index}")
        by_edge = {}
        for side, wave, measured in zip(arc["sides"], waves, plans):
            for pin, input_rising, output_rising, start, stop in measured:
                delay, slew, energy = self.worker.measure_edge(wave, DELAY_SLEW, DELAY_LOAD, pin, input_rising,
                                                               output_rising, start, stop)
                energy -= self.held(arc, side, input_rising)
                by_edge.setdefault("rise" if output_rising else "fall", []).append((delay, slew, energy))
        return {edge: worst(results) for edge, results in by_edge.items()}

    def held(self, arc, side, input_rising):
        """The held energy of the arc's pins on the same edge, in the held state that the characteriser takes
        off the arc's energy for this side state."""
        entries = [entry for entry, power in enumerate(self.cell.powers) if set(power["pins"]) == set(arc["pins"])]
        if not entries:
            return 0.0
        (entry,) = entries
        value = self.worker.held_value(entry, side, self.powers)
        return self.powers[(entry, value, input_rising)][SLEWS.index(DELAY_SLEW)]

    def constraint(self, index, constraint, kind):
        found = self.worker.constraint_tables(dict(constraint, kinds=[kind]), f"{kind}{index}", (CONSTRAINT_SLEW,))
        return {("rise" if rising else "fall"): table.values[0][0] for (_, rising), table in found.items()}

    def pulse(self, index):
        """The pulse's table over the constraint slews, whose later points are seeded by the first."""
        worker = copy.copy(self.worker)
        worker.cell = dataclasses.replace(self.cell, pulses=[self.cell.pulses[index]])
        return worker.pulse_tables(f"pulse{index}")[0]

    def tasks(self, reading):
        """The runs that a reading needs, as (key, function, arguments)."""
        if reading.kind == "capacitance":
            return [(("capacitance", pin), self.worker.capacitance, (pin, f"capacitance{pin}"))
                    for pin in reading.pins]
        if reading.kind in ("delay", "energy"):
            index, arc = find_entry(self.cell.arcs, lambda arc: set(arc["pins"]) == set(reading.pins)
                                    and arc["type"] == reading.timing, f"the arc of {reading}")
            return [(("arc", index), self.arc, (index, arc))]
        if reading.kind in ("setup", "hold"):
            index, constraint = find_entry(
                self.cell.constraints, lambda entry: entry["pins"] == list(reading.pins)
                and f"{reading.kind}_{entry['edge']}" == reading.timing, f"the constraint of {reading}")
            return [((reading.kind, index), self.constraint, (index, constraint, reading.kind))]
        if reading.kind == "pulse":
            level = {"rise": 1, "fall": 0}[reading.edges[0]]
            index, pulse = find_entry(self.cell.pulses, lambda entry: set(entry["pins"]) == set(reading.pins)
                                      and entry["level"] == level, f"the pulse of {reading}")
            return [(("pulse", index), self.pulse, (index,))]
        if reading.kind in ("leakage", "max_capacitance"):
            return []
        raise CompareError(f"no bench of a {reading.kind}")

    def figure(self, reading, results):
        """The bench's figure of a reading; None for an output limit, which the bench does not find."""
        if reading.kind == "leakage":
            return sum(self.leakage) / len(self.leakage)
        if reading.kind == "max_capacitance":
            return None
        if reading.kind == "capacitance":
            return greater(value for pin in reading.pins
                           for edge, value in zip(("rise", "fall"), results[("capacitance", pin)])
                           if edge in reading.edges)
        key, _, _ = self.tasks(reading)[0]
        found = results[key]
        if reading.kind == "pulse":
            return found.values[found.index.index(reading.slew)]
        missing = [edge for edge in reading.edges if edge not in found]
        if missing:
            raise CompareError(f"{self.cell.name}: the bench measured no {missing[0]} edge for {reading}")
        position = {"delay": 0, "energy": 2}.get(reading.kind)
        return greater(found[edge] if position is None else found[edge][position] for edge in reading.edges)

    def run(self, readings, jobs):
        # leakage first: each arc's internal energy is taken less the cell's mean leakage, and then less the held
        # energy of its pins
        self.leakage = self.worker.leakages("leakage")
        self.powers = self.worker.power_tables("power") if self.cell.powers else {}
        tasks = {}
        for reading in readings:
            for key, function, arguments in self.tasks(reading):
                tasks[key] = (function, arguments)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in tasks.items()}
            results = {key: future.result() for key, future in futures.items()}
        return [self.figure(reading, results) for reading in readings], self.worker.budget.count


# the table

def shown(value):
    """Three significant digits, without an exponent."""
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def temperature(library):
    return f"{number(library, 'nom_temperature'):g} C"


def list_table(comparison, columns, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = [f"figure of {comparison.cell}", f"figure of {comparison.kit}"] + columns
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def compare(comparison, chosen, options, kit):
    """The page's table of one comparison: for each corner our Liberty, the kit's Liberty and the bench on the
    kit's netlist, each at the one point."""
    netlist = kit / "spice" / KIT_NETLIST
    description = read_description(DESCRIPTIONS / f"{comparison.kit}.toml")
    columns, values = [], []
    for corner in chosen:
        ours = read_library(Path(options.lib) / f"{corner.library}.lib")
        theirs = read_library(kit / "lib" / KIT_LIBERTY[corner.name])
        if not math.isclose(number(theirs, "nom_voltage"), corner.vdd):
            raise CompareError(f"{KIT_LIBERTY[corner.name]} is at {number(theirs, 'nom_voltage')} V, "
                               f"where the corner {corner.name} is at {corner.vdd} V")
        our_cell = find_cell(ours, comparison.cell)
        kit_cell = find_cell(theirs, comparison.kit)
        bench = KitBench(description, netlist, corner, Path(options.run_dir) / corner.name / comparison.kit)
        measured, count = bench.run([figure.kit for figure in comparison.figures], options.jobs)
        print(f"kit_compare: {comparison.kit} at {corner.name}: {count} transients", file=sys.stderr, flush=True)
        columns += [f"{corner.name} {temperature(ours)}, ogslice Liberty",
                    f"{corner.name} {temperature(theirs)}, kit Liberty",
                    f"{corner.name} {corner.temp:g} C, bench on the kit's netlist"]
        values.append([(liberty_figure(ours, our_cell, "Q", figure.ours),
                        liberty_figure(theirs, kit_cell, "Q", figure.kit), found)
                       for figure, found in zip(comparison.figures, measured)])
    rows = []
    for row, figure in enumerate(comparison.figures):
        scale = SHOWN_UNITS[figure.ours.kind][1]
        cells = [shown(value * scale) if value is not None else "not run" for corner in values
                 for value in corner[row]]
        rows.append([f"{figure.name}, {figure.unit}", f"{figure.beside}, {figure.unit}"] + cells)
    return list_table(comparison, columns, rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="our latches beside the kit's at one point, as RST list-tables")
    parser.add_argument("--lib", default="lib", help="folder of our Liberty")
    parser.add_argument("--kit", help="the kit's sg13g2_stdcell folder (default: under $PDK_ROOT)")
    parser.add_argument("--run-dir", default="build/kit_compare")
    parser.add_argument("--corner", action="append", choices=sorted(KIT_LIBERTY),
                        help="a corner to compare, each given (default: tt and ss)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("cells", nargs="*", help=f"our cells to compare, of {', '.join(sorted(COMPARISONS))} "
                        "(default: both)")
    options = parser.parse_args(argv)
    if unknown := [cell for cell in options.cells if cell not in COMPARISONS]:
        parser.error(f"no comparison of {', '.join(unknown)}")
    try:
        kit = Path(options.kit) if options.kit else kit_path() / "libs.ref" / "sg13g2_stdcell"
        found = corners()
        chosen = [found[name] for name in (options.corner or ["tt", "ss"])]
        outputs = []
        for cell in options.cells or sorted(COMPARISONS):
            outputs.append(compare(COMPARISONS[cell], chosen, options, kit))
    except (CompareError, MeasureError, SimulationError, KitError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    made = f"Made by ``{' '.join([PROGRAM] + list(argv))}`` on {datetime.datetime.now(datetime.UTC):%Y-%m-%d}."
    point = (f"Delays and energies are at an input slew of {DELAY_SLEW} ns and a load of {DELAY_LOAD} pF, setup "
             f"and hold with data and gate at a slew of {CONSTRAINT_SLEW} ns, and pulses with edges of "
             f"{CONSTRAINT_SLEW} ns.")
    for output in outputs:
        print(f"{made} {point}\n\n{output}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
