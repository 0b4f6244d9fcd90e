import pytest

from ogslice.checks import guard_contacts
from ogslice.checks.netlists import NetlistError, subckt_name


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
