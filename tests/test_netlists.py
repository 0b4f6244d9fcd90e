from pathlib import Path

import pytest

from ogslice.checks import guard_contacts
from ogslice.checks.netlists import NetlistError, subckt_name

CASES = Path(__file__).parent / "cases"


def test_subckt_name(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* extracted\n.SUBCKT ogslice_tapend VDD VSS\n.ends\n")
    assert subckt_name(path) == "ogslice_tapend"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        subckt_name(tmp_path / "none.spice")


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("\x00\x01 garbled\nR1 a b 1k\n")
    with pytest.raises(NetlistError, match="no .subckt"):
        subckt_name(path)


def test_guard_check_judges_the_netlist_cell_only(tmp_path, capsys):
    from ogslice.cells import build_cell
    from ogslice.draw import new_layout

    layout = new_layout()
    build_cell(layout, "ogslice_tapend")
    layout.write(str(tmp_path / "ogslice_tapend.gds"))
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt ogslice_other VDD VSS\n.ends\n")
    assert guard_contacts.main(["--netlist", str(netlist), str(tmp_path)]) == 1
    assert "ogslice_other" in capsys.readouterr().err
    netlist.write_text(".subckt ogslice_tapend VDD VSS\n.ends\n")
    assert guard_contacts.main(["--netlist", str(netlist), str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "ogslice_tapend = 1.000"


def test_kit_taps_cell_must_agree_with_netlist(tmp_path, capsys):
    from ogslice.checks import kit_taps

    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ogslice_other VDD VSS\n.ends\n")
    arguments = ["--gds", str(tmp_path / "none.gds"), "--netlist", str(netlist), "--cell", "ogslice_tapend",
                 "--cell-of", str(netlist)]
    assert kit_taps.main(arguments) == 1
    assert "differs" in capsys.readouterr().err


def test_read_subckt_joins_continuations_and_lists_nets(tmp_path):
    from ogslice.checks.netlists import read_subckt

    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u\n+ l=0.13u\n"
                    "M1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nC0 Y VSS 1f\n.ends\n")
    subckt = read_subckt(path, "CELL")
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert [(element.name, element.nodes, element.model) for element in subckt.elements] == [
        ("X0", ("Y", "A", "VDD", "VDD"), "sg13_lv_pmos"), ("M1", ("Y", "A", "VSS", "VSS"), "sg13_lv_nmos"),
        ("C0", ("Y", "VSS"), "")]
    assert subckt.elements[0].values == {"w": "1u", "l": "0.13u"}
    assert subckt.nets() == ["A", "Y"]


@pytest.mark.parametrize("body, message", [
    ("Q0 c b e npn\n.ends\n", "unknown element"), ("X0 Y A VDD sg13_lv_pmos w=1u VSS\n.ends\n", "cannot read"),
    (".include other.spice\n.ends\n", "inside .subckt"), ("X0 Y A VDD VDD sg13_lv_pmos\n", "no .ends")])
def test_read_subckt_refuses_what_it_cannot_read(tmp_path, body, message):
    from ogslice.checks.netlists import read_subckt

    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS\n" + body)
    with pytest.raises(NetlistError, match=message):
        read_subckt(path, "cell")


def test_chosen_cell_agrees_with_its_netlist(tmp_path):
    from ogslice.checks.netlists import chosen_cell

    path = tmp_path / "cell.spice"
    path.write_text(".subckt ogslice_tapend VDD VSS\n.ends\n")
    assert chosen_cell(None, path) == "ogslice_tapend"
    assert chosen_cell("ogslice_tapend", path) == "ogslice_tapend"
    assert chosen_cell("ogslice_tapend", None) == "ogslice_tapend"
    with pytest.raises(NetlistError, match="differs"):
        chosen_cell("ogslice_other", path)
    with pytest.raises(NetlistError, match="no cell"):
        chosen_cell(None, None)


def wiring_case():
    from ogslice.checks.netlists import read_subckt

    return read_subckt(CASES / "wiring.spice", "wiring")


def test_wiring_capacitance_against_a_hand_sum():
    from ogslice.checks.netlists import wiring_capacitance

    # A: 1 fF to ground and 2.5 fF to B; B: 2.5 fF to A and 3 fF to ground; a capacitor from A to A adds nothing
    assert wiring_capacitance(wiring_case(), "A") == pytest.approx(3.5e-15, rel=1e-6, abs=0)
    assert wiring_capacitance(wiring_case(), "b") == pytest.approx(5.5e-15, rel=1e-6, abs=0)


def test_wiring_capacitance_of_a_missing_net_fails():
    from ogslice.checks.netlists import wiring_capacitance

    with pytest.raises(NetlistError, match="no net Z"):
        wiring_capacitance(wiring_case(), "Z")


@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("2.5e-15", 2.5e-15), ("0.003p", 3e-15), ("1meg", 1e6),
                                         ("4FF", 4e-15)])
def test_spice_numbers(text, value):
    from ogslice.checks.netlists import number

    assert number(text, "case") == pytest.approx(value, rel=1e-6, abs=0)


def test_garbled_capacitor_value_fails(tmp_path):
    from ogslice.checks.netlists import main

    path = tmp_path / "garbled.spice"
    path.write_text((CASES / "wiring.spice").read_text().replace("C1 A 0 1f", "C1 A 0 onef"))
    assert main([str(path), "A"]) == 1
    assert main([str(CASES / "wiring.spice"), "A", "B"]) == 0
