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
