import klayout.db as db
import pytest

from conftest import CASES, ROOT, inverter_netlist
from flank_quad import layers
from flank_quad.netlist import read_cell
from flank_quad.placer import (ROW_HEIGHT, SITE_WIDTH, Column, PlacementError, Placer, build,
                               chain_from_netlist, count_devices)


@pytest.mark.parametrize("cell", ["fq_inv_t1", "fq_inv_t3"])
def test_device_counts_agree(tmp_path, cell):
    netlist = ROOT / f"cells/{cell}/{cell}.spice"
    placer, drawn = build(netlist, tmp_path / f"{cell}.gds")
    inputs = len(chain_from_netlist(read_cell(netlist)).inputs)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    in_layout = count_devices(layout, layout.cell(cell))
    assert in_layout == len(read_cell(netlist).devices) == placer.device_count == inputs + 2


def test_row_cell_outline(tmp_path):
    placer, cell = build(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice", tmp_path / "a.gds")
    box = db.Region(cell.shapes(placer.layout.layer(*layers.BOUNDARY))).bbox().to_dtype(placer.layout.dbu)
    assert (box.left, box.bottom) == (0, 0)
    assert box.top == pytest.approx(ROW_HEIGHT)
    assert box.right == pytest.approx(placer.sites * SITE_WIDTH)
    metal2 = [b for metal, b in sum(placer.pins.values(), []) if metal == "Metal2"]
    assert len(metal2) == 2
    for x0, y0, x1, y1 in metal2:
        assert 0 < x0 and x1 < box.right


def room():
    placer = Placer()
    return round(placer.strip_ceiling() - placer.strip_bottom(), 3)


def test_widest_device_that_fits(tmp_path):
    width = room()
    build(inverter_netlist(tmp_path / "fq_inv_t1.spice", (width, width, width)), tmp_path / "a.gds")


def test_device_just_too_wide_fails(tmp_path):
    width = round(room() + 0.005, 3)
    with pytest.raises(PlacementError, match="do not fit under the NWell"):
        build(inverter_netlist(tmp_path / "fq_inv_t1.spice", (0.5, width, 0.5)), tmp_path / "a.gds")


@pytest.mark.parametrize("widths", [(0.4, 0.9, 0.5), (0.9, 0.4, 0.5)])
def test_output_contacts_fit_the_narrower_neighbour(tmp_path, widths):
    placer = Placer()
    placer.draw(read_cell(inverter_netlist(tmp_path / "fq_inv_t1.spice", widths)))
    narrow = Placer()
    narrow.draw(read_cell(inverter_netlist(tmp_path / "narrow.spice", (0.4, 0.4, 0.5)), "fq_inv_t1"))
    wide = Placer()
    wide.draw(read_cell(inverter_netlist(tmp_path / "wide.spice", (0.9, 0.9, 0.5)), "fq_inv_t1"))
    counts = {}
    for name, each in (("mixed", placer), ("narrow", narrow), ("wide", wide)):
        cell = each.layout.top_cell()
        contacts = db.Region(cell.shapes(each.layout.layer(*layers.CONT)))
        y_pin = each.pins["Y"][0][1]
        column = db.Region(db.DBox(*y_pin).to_itype(each.layout.dbu))
        counts[name] = (contacts & column).count()
    assert counts["mixed"] == counts["narrow"] < counts["wide"]


def test_short_gate_fails(tmp_path):
    with pytest.raises(PlacementError, match="Gat.a"):
        build(inverter_netlist(tmp_path / "fq_inv_t1.spice", lengths=(0.3, 0.12, 0.3)), tmp_path / "a.gds")


def test_not_a_four_phase_gate_fails(tmp_path):
    with pytest.raises(PlacementError, match="diode-connected"):
        build(CASES / "no_precharge.spice", tmp_path / "a.gds", "fq_inv_t1")


def test_chain_order_of_type_1():
    gate = chain_from_netlist(read_cell(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice"))
    order = [e.net if isinstance(e, Column) else e.device.gate for e in gate.elements]
    assert order == ["P1", "P1", "Y", "P2", "A", "P1"]
    assert (gate.top, gate.control, gate.inputs) == ("P1", "P2", ["A"])


@pytest.mark.parametrize("widths", [(0.4, 0.3, 0.6), (0.4, 0.6, 0.3)])
def test_each_gate_keeps_its_width(tmp_path, widths):
    netlist = inverter_netlist(tmp_path / "fq_inv_t1.spice", widths, lengths=(0.3, 0.3, 0.3))
    placer, cell = build(netlist, tmp_path / "a.gds")
    layout = placer.layout
    gates = (db.Region(cell.shapes(layout.layer(*layers.GATPOLY))) & db.Region(cell.shapes(layout.layer(*layers.ACTIV)))).merged()
    found = sorted((g.bbox().left, round(g.bbox().height() * layout.dbu, 3)) for g in gates.each())
    assert [w for x, w in found] == list(widths)


@pytest.mark.parametrize("widths", [(0.4, 0.3, 0.6), (0.4, 0.6, 0.3)])
def test_stepped_strip_keeps_drain_extension(tmp_path, widths):
    netlist = inverter_netlist(tmp_path / "fq_inv_t1.spice", widths, lengths=(0.3, 0.3, 0.3))
    placer, cell = build(netlist, tmp_path / "a.gds")
    layout = placer.layout
    poly = db.Region(cell.shapes(layout.layer(*layers.GATPOLY)))
    activ = db.Region(cell.shapes(layout.layer(*layers.ACTIV))).merged()
    extension = int(round(placer.rules["Act_c"] / layout.dbu))
    assert poly.enclosed_check(activ, extension, False, db.Metrics.Projection).count() == 0
    assert poly.enclosed_check(activ, extension + 20, False, db.Metrics.Projection).count() > 0
