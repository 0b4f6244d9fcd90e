from dataclasses import dataclass, field

from .tables import CONSTRAINT_SLEWS, LOADS, SLEWS

CONSTRAINT_TYPES = {("setup", "falling"): "setup_falling", ("hold", "falling"): "hold_falling",
                    ("setup", "rising"): "setup_rising", ("hold", "rising"): "hold_rising"}


@dataclass
class CellResult:
    """What the characteriser measured of one cell at one corner, in ns, pF, pJ and pW."""
    description: object
    area: float
    capacitance: dict
    leakage: list
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulses: list = field(default_factory=list)


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f"{pad}  " + index(row) for row in values.values)
    return (f"{pad}{name} ({template}) {{\n{pad}  index_1 ({index(values.index_1)});\n"
            f"{pad}  index_2 ({index(values.index_2)});\n{pad}  values ( \\\n{rows});\n{pad}}}\n")


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def header(name, corner, command):
    slews = index(SLEWS)
    loads = index(LOADS)
    constraint = index(CONSTRAINT_SLEWS)
    return f"""/* {name}: written by {command}, from the netlists that signoff extract writes */
library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : {number(SLEWS[-1])};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {number(corner.temp)};
  nom_voltage : {number(corner.vdd)};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {number(corner.temp)};
    voltage : {number(corner.vdd)};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({slews});
    index_2 ({loads});
  }}
  power_lut_template (energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({slews});
    index_2 ({loads});
  }}
  lu_table_template (constraint_3x3) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ({constraint});
    index_2 ({constraint});
  }}
"""


def latch_group(latch):
    lines = ["    latch (IQ, IQN) {"]
    for key in ("enable", "data_in", "preset", "clear"):
        if key in latch:
            lines.append(f'      {key} : "{latch[key]}";')
    if "preset" in latch and "clear" in latch:
        # reset dominant: with both asserted, IQ is 0 and IQN is 1
        lines += ["      clear_preset_var1 : L;", "      clear_preset_var2 : H;"]
    lines.append("    }")
    return "\n".join(lines) + "\n"


def arc_groups(arc, sides):
    text = ""
    for side, tables in sides:
        condition = f'        when : "{when(side)}";\n        sdf_cond : "{when(side)}";\n' if side else ""
        edges = [rising for rising in (True, False) if (rising, "delay") in tables]
        for pin in arc["pins"]:
            text += f'      timing () {{\n        related_pin : "{pin}";\n' + condition
            text += f"        timing_sense : {arc['sense']};\n        timing_type : {arc['type']};\n"
            for rising in edges:
                word = "rise" if rising else "fall"
                text += table(f"cell_{word}", "delay_5x5", tables[(rising, "delay")], 8)
                text += table(f"{word}_transition", "delay_5x5", tables[(rising, "slew")], 8)
            text += "      }\n"
        for pin in arc["pins"]:
            text += f'      internal_power () {{\n        related_pin : "{pin}";\n'
            if side:
                text += f'        when : "{when(side)}";\n'
            for rising in edges:
                word = "rise" if rising else "fall"
                text += table(f"{word}_power", "energy_5x5", tables[(rising, "energy")], 8)
            text += "      }\n"
    return text


def cell_group(result):
    description = result.description
    output = description.output
    mean = sum(result.leakage) / len(result.leakage)
    text = f"  cell ({description.name}) {{\n    area : {number(result.area)};\n"
    text += f"    cell_leakage_power : {number(mean)};\n"
    for state, power in zip(description.leakage, result.leakage):
        text += f'    leakage_power () {{\n      value : {number(power)};\n      when : "{when(state)}";\n    }}\n'
    text += latch_group(description.latch)
    widths = {}
    for pulse, width in result.pulses:
        for pin in pulse["pins"]:
            widths[pin] = ("min_pulse_width_high" if pulse["level"] else "min_pulse_width_low", width)
    for pin in description.inputs:
        rise, fall = result.capacitance[pin]
        text += f"    pin ({pin}) {{\n      direction : input;\n"
        text += f"      capacitance : {number((rise + fall) / 2)};\n"
        text += f"      rise_capacitance : {number(rise)};\n      fall_capacitance : {number(fall)};\n"
        if pin in widths:
            text += f"      {widths[pin][0]} : {number(widths[pin][1])};\n"
        for constraint, kind, tables in result.constraints:
            if constraint["pin"] != pin:
                continue
            for clock in constraint["clock"]:
                text += f'      timing () {{\n        related_pin : "{clock}";\n'
                text += f"        timing_type : {CONSTRAINT_TYPES[(kind, constraint['edge'])]};\n"
                text += table("rise_constraint", "constraint_3x3", tables[True], 8)
                text += table("fall_constraint", "constraint_3x3", tables[False], 8)
                text += "      }\n"
        text += "    }\n"
    text += f'    pin ({output}) {{\n      direction : output;\n      function : "IQ";\n'
    text += f"      max_capacitance : {number(LOADS[-1])};\n"
    for arc, tables in result.arcs:
        text += arc_groups(arc, tables)
    text += "    }\n  }\n"
    return text


def library(name, corner, command, results):
    return header(name, corner, command) + "".join(cell_group(result) for result in results) + "}\n"
