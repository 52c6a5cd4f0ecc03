import pytest

from conftest import CASES, ROOT
from flank_quad.netlist import NetlistError, parse_value, read_cell


def test_reads_the_type_1_inverter():
    cell = read_cell(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice")
    assert cell.ports == ["A", "P1", "P2", "Y", "VDD", "VSS"]
    assert [d.name for d in cell.devices] == ["XPRE", "XCTL", "XA"]
    assert all(d.model == "sg13_lv_nmos" and d.bulk == "VSS" for d in cell.devices)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("300n", 3e-7), ("1.5e-6", 1.5e-6), ("2meg", 2e6)])
def test_values(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("case, message", [
    ("garbled_device.spice", "four nodes"),
    ("unterminated.spice", "no .ends"),
    ("bad_width.spice", "not a number"),
])
def test_broken_netlists_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        read_cell(CASES / case, "fq_inv_t1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        read_cell(tmp_path / "fq_inv_t1.spice")


def test_wrong_cell_name_fails():
    with pytest.raises(NetlistError, match="no .subckt fq_inv_t2"):
        read_cell(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice", "fq_inv_t2")


def test_pin_directions_are_read():
    cell = read_cell(ROOT / "cells/fq_cs_x1/fq_cs_x1.spice")
    assert cell.directions["SS1"] == "I" and cell.directions["P2"] == "O"


def test_pin_direction_of_no_port_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS\n*.PININFO A:I Z:O\n.ends cell\n")
    with pytest.raises(NetlistError, match="cannot read pin direction 'Z:O'"):
        read_cell(path)


def test_unknown_pin_direction_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS\n*.PININFO A:X\n.ends cell\n")
    with pytest.raises(NetlistError, match="cannot read pin direction 'A:X'"):
        read_cell(path)
