import pytest
from liberty.parser import parse_liberty

from ogslice.characterise.waves import MeasureError
from scripts import load_bench

kit_compare = load_bench("kit_compare")
Reading = kit_compare.Reading

# The delay tables are linear in slew and load, so that bilinear interpolation is exact anywhere in the grid.
# The constraint template puts the constrained pin first, as the kit's does.
LIBRARY = """library (small) {{
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.039");
  }}
  lu_table_template (check) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.5");
    index_2 ("0.0186, 0.5");
  }}
  lu_table_template (pulse) {{
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.5");
  }}
  cell (latch) {{
    cell_leakage_power : 300;
    pin (D) {{
      direction : input;
      rise_capacitance : {rise_capacitance};
      fall_capacitance : {fall_capacitance};
      timing () {{
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (check) {{
          values ("0.1, 0.2", "0.3, 0.4");
        }}
        fall_constraint (check) {{
          values ("0.05, 0.2", "0.3, 0.4");
        }}
      }}
    }}
    pin (GATE) {{
      direction : input;
      timing () {{
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {{
          values ("0.08, 0.8");
        }}
      }}
    }}
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay) {{
          values ("{rise}, {rise_load}", "{rise_slew}, {rise_both}");
        }}
        cell_fall (delay) {{
          values ("{fall}, {fall_load}", "{fall_slew}, {fall_both}");
        }}
      }}
    }}
  }}
}}
"""


def delays(base):
    """The four corners of a delay table of base + 2 slew + 5 load."""
    at = {(slew, load): base + 2 * slew + 5 * load for slew in (0.0186, 0.174) for load in (0.001, 0.039)}
    return at[(0.0186, 0.001)], at[(0.0186, 0.039)], at[(0.174, 0.001)], at[(0.174, 0.039)]


def library(tmp_path, rise=0.2, fall=0.1, rise_capacitance=0.002, fall_capacitance=0.001):
    names = ("", "_load", "_slew", "_both")
    fields = {f"rise{name}": value for name, value in zip(names, delays(rise))}
    fields.update({f"fall{name}": value for name, value in zip(names, delays(fall))})
    path = tmp_path / "small.lib"
    path.write_text(LIBRARY.format(rise_capacitance=rise_capacitance, fall_capacitance=fall_capacitance, **fields))
    return kit_compare.read_library(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit_compare.CompareError, match="no Liberty"):
        kit_compare.read_library(tmp_path / "missing.lib")


def test_missing_cell_or_table_fails(tmp_path):
    small = library(tmp_path)
    with pytest.raises(kit_compare.CompareError, match="0 cells named sg13g2_dlhq_1"):
        kit_compare.find_cell(small, "sg13g2_dlhq_1")
    cell = kit_compare.find_cell(small, "latch")
    with pytest.raises(kit_compare.CompareError, match="no cell_rise table"):
        kit_compare.liberty_figure(small, cell, "Q", Reading("delay", ("D",), ("rise",), "rising_edge"))
    with pytest.raises(kit_compare.CompareError, match="no fall_constraint table"):
        kit_compare.liberty_figure(small, cell, "Q", Reading("pulse", ("GATE",), ("fall",)))


def test_lookup_is_at_the_stated_point(tmp_path):
    assert (kit_compare.DELAY_SLEW, kit_compare.DELAY_LOAD, kit_compare.CONSTRAINT_SLEW) == (0.0966, 0.0234, 0.0186)
    small = library(tmp_path, rise=0.2)
    cell = kit_compare.find_cell(small, "latch")
    delay = kit_compare.liberty_figure(small, cell, "Q", Reading("delay", ("D",), ("rise",), "combinational"))
    assert delay == pytest.approx(0.2 + 2 * 0.0966 + 5 * 0.0234)
    setup = kit_compare.liberty_figure(small, cell, "Q", Reading("setup", ("D",), ("rise",), "setup_falling"))
    assert setup == pytest.approx(0.1)
    pulse = kit_compare.liberty_figure(small, cell, "Q", Reading("pulse", ("GATE",), ("rise",)))
    assert pulse == pytest.approx(0.08)


def test_lookup_follows_the_template_and_stays_in_the_grid(tmp_path):
    small = library(tmp_path)
    check = kit_compare.find_pin(kit_compare.find_cell(small, "latch"), "D").get_groups("timing")[0]
    table = check.get_groups("rise_constraint")[0]
    assert kit_compare.lookup(small, table, {"constrained_pin_transition": 0.0186,
                                             "related_pin_transition": 0.5}) == pytest.approx(0.2)
    with pytest.raises(MeasureError, match="outside the grid"):
        kit_compare.lookup(small, table, {"constrained_pin_transition": 2.5, "related_pin_transition": 0.0186})


@pytest.mark.parametrize("rise, fall", [(0.3, 0.1), (0.1, 0.3)])
def test_the_greater_edge_is_picked_in_either_order(tmp_path, rise, fall):
    small = library(tmp_path, rise=rise, fall=fall, rise_capacitance=rise / 100, fall_capacitance=fall / 100)
    cell = kit_compare.find_cell(small, "latch")
    delay = kit_compare.liberty_figure(small, cell, "Q", Reading("delay", ("D",), timing="combinational"))
    assert delay == pytest.approx(0.3 + 2 * 0.0966 + 5 * 0.0234)
    assert kit_compare.liberty_figure(small, cell, "Q", Reading("capacitance", ("D",))) == pytest.approx(0.003)
    bench = object.__new__(kit_compare.KitBench)
    bench.cell = kit_compare.read_description(kit_compare.DESCRIPTIONS / "sg13g2_dlhq_1.toml")
    measured = {("arc", 0): {"rise": (rise, 0.05, 0.01), "fall": (fall, 0.05, 0.02)}}
    assert bench.figure(Reading("delay", ("D",), timing="combinational"), measured) == 0.3
