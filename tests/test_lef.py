import klayout.db as db
import pytest

from conftest import ROOT
from flank_quad import layers
from flank_quad.lef import LefError, write_lef, write_macro
from flank_quad.placer import build
from flank_quad.static_placer import build as build_static

NETLIST = ROOT / "cells/fq_inv_t1/fq_inv_t1.spice"
SLOTS = ROOT / "cells/fq_inv_t1/fq_inv_t1.slots.toml"


@pytest.fixture
def gds(tmp_path):
    build(NETLIST, tmp_path / "fq_inv_t1.gds", SLOTS)
    return tmp_path / "fq_inv_t1.gds"


def test_pins_follow_the_netlist_order(gds):
    text = write_macro(gds, NETLIST)
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["A", "P1", "P2", "Y", "VDD", "VSS"]
    assert "SIZE 6.24 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text


def test_phase_pins_are_on_metal2(gds):
    text = write_macro(gds, NETLIST)
    for pin in ("P1", "P2"):
        block = text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}")[0]
        assert "LAYER Metal2 ;" in block and "LAYER Metal1 ;" not in block


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LefError, match="layout not found"):
        write_lef(tmp_path / "none.gds", NETLIST, tmp_path / "a.lef")


def edited(gds, tmp_path, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.cell("fq_inv_t1"))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def test_pin_without_label_fails(gds, tmp_path):
    def drop_a(layout, cell):
        texts = cell.shapes(layout.layer(*layers.METAL1_TEXT))
        for shape in list(texts.each()):
            if shape.text_string == "A":
                texts.erase(shape)
    with pytest.raises(LefError, match="labels none"):
        write_macro(edited(gds, tmp_path, drop_a), NETLIST, "fq_inv_t1")


def test_port_without_pin_fails(gds, tmp_path):
    def rename_y(layout, cell):
        texts = cell.shapes(layout.layer(*layers.METAL1_TEXT))
        for shape in list(texts.each()):
            if shape.text_string == "Y":
                texts.replace(shape, db.Text("Z", shape.text.trans))
    with pytest.raises(LefError, match=r"ports without pins \['Y'\]"):
        write_macro(edited(gds, tmp_path, rename_y), NETLIST, "fq_inv_t1")


def test_missing_boundary_fails(gds, tmp_path):
    def drop_boundary(layout, cell):
        cell.shapes(layout.layer(*layers.BOUNDARY)).clear()
    with pytest.raises(LefError, match="no boundary"):
        write_macro(edited(gds, tmp_path, drop_boundary), NETLIST, "fq_inv_t1")


def test_static_cell_directions_come_from_the_netlist(tmp_path):
    netlist = ROOT / "cells/fq_cs_x1/fq_cs_x1.spice"
    build_static(netlist, tmp_path / "fq_cs_x1.gds", ROOT / "cells/fq_cs_x1/fq_cs_x1.columns.toml")
    text = write_macro(tmp_path / "fq_cs_x1.gds", netlist, "fq_cs_x1")
    assert "PIN SS1\n    DIRECTION INPUT ;" in text
    assert "PIN P2\n    DIRECTION OUTPUT ;" in text


def test_bias_pin_is_an_input_in_port_order(tmp_path):
    netlist = ROOT / "cells/fq_ss/fq_ss.spice"
    build_static(netlist, tmp_path / "fq_ss.gds", ROOT / "cells/fq_ss/fq_ss.columns.toml")
    text = write_macro(tmp_path / "fq_ss.gds", netlist, "fq_ss")
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["CLK", "REF", "SS1", "SS2", "VDD", "VSS"]
    assert "PIN REF\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in text
