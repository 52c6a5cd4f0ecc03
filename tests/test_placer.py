import klayout.db as db
import pytest

from conftest import CASES, ROOT, inverter_netlist
from flank_quad import layers
from flank_quad.netlist import read_cell
from flank_quad.placer import (ROW_HEIGHT, SITE_WIDTH, Column, PlacementError, Placer, build,
                               chain_from_netlist, count_devices)
from flank_quad.slots import SlotMapError, read_slots

CELLS = ["fq_inv_t1", "fq_inv_t3", "fq_nand3_t2"]
INVERTER_SLOTS = ROOT / "cells/fq_inv_t1/fq_inv_t1.slots.toml"
NAND3 = ROOT / "cells/fq_nand3_t2/fq_nand3_t2.spice"
NAND3_SLOTS = ROOT / "cells/fq_nand3_t2/fq_nand3_t2.slots.toml"


def sources(cell):
    return ROOT / f"cells/{cell}/{cell}.spice", ROOT / f"cells/{cell}/{cell}.slots.toml"


@pytest.mark.parametrize("cell", CELLS)
def test_device_counts_agree(tmp_path, cell):
    netlist, slots = sources(cell)
    placer, drawn = build(netlist, tmp_path / f"{cell}.gds", slots)
    slot_map = read_slots(slots)
    assert slot_map.used == slot_map.m * slot_map.n
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    in_layout = count_devices(layout, layout.cell(cell))
    assert in_layout == len(read_cell(netlist).devices) == placer.device_count == slot_map.device_count


def test_unused_slot_is_compacted(tmp_path):
    placer, cell = build(NAND3, tmp_path / "a.gds", CASES / "spare_slot.slots.toml")
    assert read_slots(CASES / "spare_slot.slots.toml").device_count == 6
    assert count_devices(placer.layout, cell) == 5


def test_slot_order_must_match_the_netlist(tmp_path):
    with pytest.raises(PlacementError, match=r"fq_nand3_t2: .*\['A', 'B', 'C'\].*\['B', 'A', 'C'\]"):
        build(NAND3, tmp_path / "a.gds", CASES / "wrong_order.slots.toml")


def test_two_strips_fail(tmp_path):
    with pytest.raises(PlacementError, match=r"fq_nand3_t2: the slot map has 2 strips.*M = 1"):
        build(NAND3, tmp_path / "a.gds", CASES / "two_strips.slots.toml")


def test_missing_slot_map_fails(tmp_path):
    with pytest.raises(SlotMapError, match="slot map not found"):
        build(NAND3, tmp_path / "a.gds", tmp_path / "fq_nand3_t2.slots.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.slots.toml", "not valid TOML"),
    ("bridged.slots.toml", "bridges are not supported by the placer yet"),
])
def test_bad_slot_maps_fail(tmp_path, case, message):
    with pytest.raises(SlotMapError, match=message):
        build(NAND3, tmp_path / "a.gds", CASES / case)


def test_control_device_must_sit_where_the_type_puts_it(tmp_path):
    with pytest.raises(PlacementError, match="type 2 gate has its control device at the bottom terminal"):
        build(CASES / "control_at_y.spice", tmp_path / "a.gds", NAND3_SLOTS, "fq_nand3_t2")


def test_input_pads_keep_their_spacing(tmp_path):
    placer, cell = build(NAND3, tmp_path / "a.gds", NAND3_SLOTS)
    layout, r = placer.layout, placer.rules
    pads = [placer.pins[net][0][1] for net in ("A", "B", "C")]
    assert all(right[0] - left[2] >= r["M1_b"] - 1e-9 for left, right in zip(pads, pads[1:]))
    for layer, rule in ((layers.METAL1, "M1_b"), (layers.GATPOLY, "Gat_b")):
        region = db.Region(cell.shapes(layout.layer(*layer))).merged()
        assert region.space_check(int(round(r[rule] / layout.dbu))).count() == 0


def test_row_cell_outline(tmp_path):
    placer, cell = build(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice", tmp_path / "a.gds", INVERTER_SLOTS)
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
    build(inverter_netlist(tmp_path / "fq_inv_t1.spice", (width, width, width)), tmp_path / "a.gds", INVERTER_SLOTS)


def test_device_just_too_wide_fails(tmp_path):
    width = round(room() + 0.005, 3)
    with pytest.raises(PlacementError, match="do not fit under the NWell"):
        build(inverter_netlist(tmp_path / "fq_inv_t1.spice", (0.5, width, 0.5)), tmp_path / "a.gds", INVERTER_SLOTS)


@pytest.mark.parametrize("widths", [(0.4, 0.9, 0.5), (0.9, 0.4, 0.5)])
def test_output_contacts_fit_the_narrower_neighbour(tmp_path, widths):
    slot_map = read_slots(INVERTER_SLOTS)
    placer = Placer()
    placer.draw(read_cell(inverter_netlist(tmp_path / "fq_inv_t1.spice", widths)), slot_map)
    narrow = Placer()
    narrow.draw(read_cell(inverter_netlist(tmp_path / "narrow.spice", (0.4, 0.4, 0.5)), "fq_inv_t1"), slot_map)
    wide = Placer()
    wide.draw(read_cell(inverter_netlist(tmp_path / "wide.spice", (0.9, 0.9, 0.5)), "fq_inv_t1"), slot_map)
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
        build(inverter_netlist(tmp_path / "fq_inv_t1.spice", lengths=(0.3, 0.12, 0.3)), tmp_path / "a.gds", INVERTER_SLOTS)


def test_not_a_four_phase_gate_fails(tmp_path):
    with pytest.raises(PlacementError, match="diode-connected"):
        build(CASES / "no_precharge.spice", tmp_path / "a.gds", INVERTER_SLOTS, "fq_inv_t1")


def test_chain_order_of_type_1():
    gate = chain_from_netlist(read_cell(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice"))
    order = [e.net if isinstance(e, Column) else e.device.gate for e in gate.elements]
    assert order == ["P1", "P1", "Y", "P2", "A", "P1"]
    assert (gate.top, gate.control, gate.inputs) == ("P1", "P2", ["A"])


def test_chain_order_of_type_2():
    gate = chain_from_netlist(read_cell(NAND3))
    order = [e.net if isinstance(e, Column) else e.device.gate for e in gate.elements]
    assert order == ["P2", "P2", "Y", "A", "B", "C", "P3", "P2"]
    assert (gate.top, gate.control, gate.inputs) == ("P2", "P3", ["A", "B", "C"])


@pytest.mark.parametrize("widths", [(0.4, 0.3, 0.6), (0.4, 0.6, 0.3)])
def test_each_gate_keeps_its_width(tmp_path, widths):
    netlist = inverter_netlist(tmp_path / "fq_inv_t1.spice", widths, lengths=(0.3, 0.3, 0.3))
    placer, cell = build(netlist, tmp_path / "a.gds", INVERTER_SLOTS)
    layout = placer.layout
    gates = (db.Region(cell.shapes(layout.layer(*layers.GATPOLY))) & db.Region(cell.shapes(layout.layer(*layers.ACTIV)))).merged()
    found = sorted((g.bbox().left, round(g.bbox().height() * layout.dbu, 3)) for g in gates.each())
    assert [w for x, w in found] == list(widths)


@pytest.mark.parametrize("widths", [(0.4, 0.3, 0.6), (0.4, 0.6, 0.3)])
def test_stepped_strip_keeps_drain_extension(tmp_path, widths):
    netlist = inverter_netlist(tmp_path / "fq_inv_t1.spice", widths, lengths=(0.3, 0.3, 0.3))
    placer, cell = build(netlist, tmp_path / "a.gds", INVERTER_SLOTS)
    layout = placer.layout
    poly = db.Region(cell.shapes(layout.layer(*layers.GATPOLY)))
    activ = db.Region(cell.shapes(layout.layer(*layers.ACTIV))).merged()
    extension = int(round(placer.rules["Act_c"] / layout.dbu))
    assert poly.enclosed_check(activ, extension, False, db.Metrics.Projection).count() == 0
    assert poly.enclosed_check(activ, extension + 20, False, db.Metrics.Projection).count() > 0


def test_node_diffusion_widens_the_cell_and_cuts_the_well(tmp_path):
    netlist, slots = sources("fq_inv_t1")
    plain_map = tmp_path / "plain.slots.toml"
    plain_map.write_text('strips = [["A"]]\n')
    plain, plain_cell = build(netlist, tmp_path / "plain.gds", plain_map)
    longer = tmp_path / "node.slots.toml"
    longer.write_text('strips = [["A"]]\nnode_length = 2.0\n')
    placer, cell = build(netlist, tmp_path / "node.gds", longer)
    assert placer.sites == plain.sites + 4
    assert count_devices(placer.layout, cell) == 3

    # diffusion inside the rails grows by the node's width times its height
    inside = db.Region(db.Box(0, 300, 100000, 3400))
    activ = db.Region(cell.begin_shapes_rec(placer.layout.layer(*layers.ACTIV))).merged() & inside
    plain_activ = db.Region(plain_cell.begin_shapes_rec(plain.layout.layer(*layers.ACTIV))).merged() & inside
    x0, y0, x1, y1 = placer.node_box
    assert y1 - y0 > 2.5
    grown = (activ.area() - plain_activ.area()) * 1e-6
    assert (x1 - x0) * (y1 - y0) - 1.0 < grown <= (x1 - x0) * (y1 - y0)

    # the NWell is cut back over the node and kept at the kit's height at both sides
    well = db.Region(cell.shapes(placer.layout.layer(*layers.NWELL)))
    width = placer.sites * SITE_WIDTH
    at = lambda x, y: not (well & db.Region(db.Box(int(x * 1000), int(y * 1000), int(x * 1000) + 1, int(y * 1000) + 1))).is_empty()
    assert at(0.1, 1.8) and at(width - 0.1, 1.8)
    assert not at((x0 + x1) / 2, 1.8) and not at((x0 + x1) / 2, y1 + 0.2)
