import dataclasses

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from flank_quad import layers, static_placer
from flank_quad.netlist import Device, Subckt, read_cell
from flank_quad.placer import ROW_HEIGHT, SITE_WIDTH, count_devices
from flank_quad.static_placer import (ColumnPlanError, GateColumn, Pair, Slot, StaticPlacer, build, orient,
                                      pairs_from_plan, read_columns, sequence)

CELLS = ["fq_ss", "fq_cs_x1"]
STATIC = CASES / "static"
SS = STATIC / "interim_ss.spice"
REPLICA = STATIC / "replica.spice"
REPLICA_PLAN = STATIC / "replica.columns.toml"


def sources(cell):
    return ROOT / f"cells/{cell}/{cell}.spice", ROOT / f"cells/{cell}/{cell}.columns.toml"


def nmos(name, drain, gate, source, w=0.74):
    return Device(name, drain, gate, source, "VSS", "sg13_lv_nmos", w * 1e-6, 0.13e-6)


def pmos(name, drain, gate, source, w=1.12):
    return Device(name, drain, gate, source, "VDD", "sg13_lv_pmos", w * 1e-6, 0.13e-6)


def nand2():
    devices = [nmos("XNA", "Y", "A", "mid"), nmos("XNB", "mid", "B", "VSS"),
               pmos("XPA", "Y", "A", "VDD"), pmos("XPB", "Y", "B", "VDD")]
    return Subckt("nand2", ["A", "B", "Y", "VDD", "VSS"], devices)


@pytest.mark.parametrize("cell", CELLS)
def test_layout_holds_every_device(tmp_path, cell):
    netlist, plan = sources(cell)
    placer, drawn = build(netlist, tmp_path / f"{cell}.gds", plan)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    top = layout.cell(cell)
    assert count_devices(layout, top) == len(read_cell(netlist).devices) == placer.device_count
    box = db.Region(top.shapes(layout.layer(*layers.BOUNDARY))).bbox()
    assert box.width() * layout.dbu == pytest.approx(placer.sites * SITE_WIDTH)
    assert box.height() * layout.dbu == pytest.approx(ROW_HEIGHT)


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_has_a_labelled_pin(tmp_path, cell):
    netlist, plan = sources(cell)
    placer, drawn = build(netlist, tmp_path / f"{cell}.gds", plan)
    assert set(placer.pins) == set(read_cell(netlist).ports)


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_port_has_a_metal2_pin(tmp_path, cell):
    netlist, plan = sources(cell)
    placer, drawn = build(netlist, tmp_path / f"{cell}.gds", plan)
    signals = [p for p in read_cell(netlist).ports if p not in ("VDD", "VSS")]
    for port in signals:
        assert "Metal2" in {metal for metal, box in placer.pins[port]}, port


def test_nand2_shares_its_diffusion():
    cell = nand2()
    pairs = [Pair(cell.devices[0], cell.devices[2]), Pair(cell.devices[1], cell.devices[3])]
    elements = sequence(cell, pairs)
    assert None not in elements
    slots = [e for e in elements if isinstance(e, Slot)]
    assert [s.nets for s in slots] == [{"n": "Y", "p": "VDD"}, {"n": "mid", "p": "Y"}, {"n": "VSS", "p": "VDD"}]
    assert slots[1].contacted == {"n": False, "p": True}


def test_orientation_joins_two_inverters_at_their_supply():
    cell = Subckt("two", ["A", "B", "Y", "Z", "VDD", "VSS"],
                  [nmos("XN1", "Y", "A", "VSS"), pmos("XP1", "Y", "A", "VDD"),
                   nmos("XN2", "Z", "B", "VSS"), pmos("XP2", "Z", "B", "VDD")])
    pairs = [Pair(cell.devices[0], cell.devices[1]), Pair(cell.devices[2], cell.devices[3])]
    sides = orient(pairs)
    assert sides[0]["n"][1] == sides[1]["n"][0] == "VSS"
    assert sides[0]["p"][1] == sides[1]["p"][0] == "VDD"
    assert None not in sequence(cell, pairs)


def test_drivers_in_parallel_share_the_output_column():
    cell = read_cell(ROOT / "cells/fq_cs_x1/fq_cs_x1.spice")
    plan = [("XP2DRV_NA", "XP2DRV_PA"), ("XP2DRV_NB", "XP2DRV_PB")]
    cell.devices = [d for d in cell.devices if d.name in {n for pair in plan for n in pair}]
    elements = sequence(cell, pairs_from_plan(cell, plan))
    middle = elements[2]
    assert middle.nets == {"n": "P2", "p": "P2"} and all(middle.contacted.values())


@pytest.mark.parametrize("cell", CELLS)
def test_lines_keep_the_via_pitch(tmp_path, cell):
    netlist, plan = sources(cell)
    placer, drawn = build(netlist, tmp_path / "a.gds", plan)
    wired = [e for e in placer.elements if isinstance(e, GateColumn) or (isinstance(e, Slot) and e.is_contacted)]
    xs = sorted({round(e.x, 3) for e in wired})
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    assert min(gaps) >= placer.line_pitch - 1e-9


def test_too_many_crossing_nets_fail(tmp_path):
    with pytest.raises(ColumnPlanError, match="no Metal2 track for n8"):
        build(STATIC / "crossing.spice", tmp_path / "a.gds", STATIC / "crossing.columns.toml")


def test_net_with_one_terminal_fails(tmp_path):
    with pytest.raises(ColumnPlanError, match="net lost has one terminal"):
        build(STATIC / "dangling.spice", tmp_path / "a.gds", STATIC / "dangling.columns.toml")


@pytest.mark.parametrize("plan, message", [
    ("garbled.columns.toml", "garbled.columns.toml"),
    ("one_name.columns.toml", r"a column is an nMOS and a pMOS name, not \['XSS1_N'\]"),
    ("number.columns.toml", r"a column is an nMOS and a pMOS name, not \['XD1_N', 0\]"),
    ("both_empty.columns.toml", "both_empty.columns.toml: a column leaves both rows empty"),
    ("missing.columns.toml", "column plan not found"),
    ("mixed_gates.columns.toml", "XIN_N and XSS1_P have different gates"),
    ("left_out.columns.toml", r"devices in no column: \['XSS2_N', 'XSS2_P'\]"),
    ("twice.columns.toml", "XD1_N is in two columns"),
])
def test_broken_plans_fail(tmp_path, plan, message):
    with pytest.raises(ColumnPlanError, match=message):
        build(SS, tmp_path / "a.gds", STATIC / plan)


def test_plan_naming_an_unknown_device_fails():
    cell = read_cell(SS)
    with pytest.raises(ColumnPlanError, match="names XNONE"):
        pairs_from_plan(cell, [("XNONE", "XIN_P")])


def test_pmos_too_wide_for_the_well_fails():
    cell = nand2()
    cell.devices[2] = pmos("XPA", "Y", "A", "VDD", w=1.6)
    plan = [("XNA", "XPA"), ("XNB", "XPB")]
    with pytest.raises(ColumnPlanError, match="XPA does not fit in the NWell"):
        StaticPlacer().draw(cell, plan)


def test_plan_reader_rejects_unknown_keys(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('columns = [["XIN_N", "XIN_P"]]\nrows = 2\n')
    with pytest.raises(ColumnPlanError, match=r"unknown keys \['rows'\]"):
        read_columns(path)


def shapes_text(layout):
    """Every layer's merged polygons and texts, one per line, sorted."""
    cell = layout.top_cell()
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
            lines.append(f"{info.layer}/{info.datatype} {db.Polygon(polygon)}")
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            lines.append(f"{info.layer}/{info.datatype} text {text.string} {text.x},{text.y}")
    return "\n".join(sorted(lines)) + "\n"


def signal_pin_on_metal1(line):
    # The supply rails, which run from x = 0, stay Metal1 pins
    if line.startswith("8/2 "):
        return not line.split()[1].startswith("(0,")
    return line.startswith("8/25 text") and line.split()[2] not in ("VDD", "VSS")


def without_metal1_pins(text):
    # Signal ports have since lost their Metal1 pins and labels and keep the Metal2 track alone
    return [line for line in text.splitlines() if not signal_pin_on_metal1(line)]


def test_full_column_plan_draws_as_before(tmp_path):
    build(SS, tmp_path / "interim_ss.gds", STATIC / "interim_ss.columns.toml")
    drawn = db.Layout()
    drawn.read(str(tmp_path / "interim_ss.gds"))
    kept = without_metal1_pins((STATIC / "interim_ss.shapes.txt").read_text())
    assert without_metal1_pins(shapes_text(drawn)) == kept
    assert len(kept) < len((STATIC / "interim_ss.shapes.txt").read_text().splitlines())


def test_ports_are_pinned_on_metal2_alone(tmp_path):
    build(SS, tmp_path / "interim_ss.gds", STATIC / "interim_ss.columns.toml")
    drawn = db.Layout()
    drawn.read(str(tmp_path / "interim_ss.gds"))
    text = shapes_text(drawn)
    assert {line.split()[2] for line in text.splitlines() if line.startswith("8/25 text")} == {"VDD", "VSS"}
    assert len([line for line in text.splitlines() if line.startswith("8/2 ")]) == 2
    assert {line.split()[2] for line in text.splitlines() if line.startswith("10/25 text")} == {"CLK", "SS1", "SS2"}


# single-row columns

def replica_plan(*changes):
    plan = read_columns(REPLICA_PLAN)
    for index, entry in changes:
        plan[index] = entry
    return plan


def columns_of(elements):
    return {e.pair.devices[0].name: e for e in elements if isinstance(e, GateColumn)}


def test_plan_reader_accepts_one_empty_row():
    plan = read_columns(REPLICA_PLAN)
    assert plan[1] == ("XLOGIC3", "") and plan[-1] == ("", "XSENSE_P")
    pairs = pairs_from_plan(read_cell(REPLICA), plan)
    assert [pair.rows for pair in pairs] == [["n", "p"], ["n"], ["n"], ["n"], ["n"], ["n"], ["p"]]


def test_single_row_nmos_stack_shares_diffusion():
    cell = read_cell(REPLICA)
    elements = sequence(cell, pairs_from_plan(cell, read_columns(REPLICA_PLAN)))
    first = elements.index(columns_of(elements)["XCONTROL"])
    last = elements.index(columns_of(elements)["XLOGIC1"])
    stack = elements[first:last + 2]
    assert None not in stack
    inner = [e for e in stack[1:-1] if isinstance(e, Slot)]
    assert [slot.nets["n"] for slot in inner] == ["bottom", "middle2", "middle1"]
    assert not any(slot.contacted["n"] for slot in inner)
    assert [slot.nets["p"] for slot in inner[1:]] == [None, None]
    assert stack[-1].nets == {"n": "node", "p": None} and stack[-1].contacted["n"]

    # the precharge pMOS ends its diffusion at the stack's first series node
    assert inner[0].nets["p"] == "VDD" and inner[0].contacted["p"]


def test_pmos_only_column_joins_an_nmos_only_neighbour():
    cell = read_cell(REPLICA)
    elements = sequence(cell, pairs_from_plan(cell, read_columns(REPLICA_PLAN)))
    sense = columns_of(elements)["XSENSE_P"]
    index = elements.index(sense)
    left, right = elements[index - 1], elements[index + 1]
    assert left.nets == {"n": "VSS", "p": "DONE"} and left.contacted == {"n": True, "p": True}
    assert right.nets == {"n": None, "p": "VDD"} and right.contacted == {"n": False, "p": True}
    assert sense.pair.length == pytest.approx(1.0)
    assert columns_of(elements)["XSENSE_N2"].pair.length == pytest.approx(0.13)


def test_empty_rows_join_any_neighbour():
    cell = Subckt("pair", ["A", "B", "Y", "Z", "VDD", "VSS"],
                  [nmos("XN", "Y", "A", "VSS"), pmos("XP", "Z", "B", "VDD")])
    pairs = [Pair(cell.devices[0], None), Pair(None, cell.devices[1])]
    for order in (pairs, pairs[::-1]):
        elements = sequence(cell, order)
        assert None not in elements and len(elements) == 5
        middle = elements[2]
        assert None not in middle.nets.values() and all(middle.contacted.values())


def test_series_node_beside_an_empty_row_keeps_its_contact():
    cell = Subckt("beside", ["A", "B", "Y", "Z", "VDD", "VSS"],
                  [nmos("XA", "VSS", "A", "middle"), pmos("XB", "Z", "B", "VDD"), nmos("XC", "Y", "middle", "VSS")])
    plan = [("XA", ""), ("", "XB"), ("XC", "")]
    elements = sequence(cell, pairs_from_plan(cell, plan))
    assert elements[2].nets["n"] == "middle" and elements[2].contacted["n"]
    StaticPlacer().draw(cell, plan)


def test_single_row_columns_keep_to_their_row(tmp_path):
    placer, cell = build(REPLICA, tmp_path / "replica.gds", REPLICA_PLAN)
    layout = placer.layout
    poly = db.Region(cell.shapes(layout.layer(*layers.GATPOLY)))
    activ = db.Region(cell.shapes(layout.layer(*layers.ACTIV)))
    reach = placer.rules["Gat_c"]
    bands = {"n": (placer.n_bottom - reach, placer.gate_y - placer.poly_pad / 2),
             "p": (placer.gate_y + placer.poly_pad / 2, placer.p_top + reach)}
    single = [e for e in placer.elements if isinstance(e, GateColumn) and len(e.pair.rows) == 1]
    assert len(single) == 6
    for column in single:
        empty = "p" if column.pair.rows == ["n"] else "n"
        half = column.pair.length / 2
        low, high = bands[empty]
        window = db.Region(db.DBox(column.x - half, low, column.x + half, high).to_itype(layout.dbu))
        assert (poly & window).is_empty(), column.pair.devices[0].name
        assert (activ & window).is_empty(), column.pair.devices[0].name
        contact = db.Region(db.DBox(column.x - half, placer.gate_y - 0.01, column.x + half,
                                    placer.gate_y + 0.01).to_itype(layout.dbu))
        assert not (poly & contact).is_empty(), column.pair.devices[0].name
    assert count_devices(layout, cell) == len(read_cell(REPLICA).devices) == placer.device_count == 8


@pytest.mark.parametrize("changes, message", [
    ([(1, ("XNONE", ""))], "names XNONE"),
    ([(6, ("", "XNONE"))], "names XNONE"),
    ([(2, ("XLOGIC3", ""))], "XLOGIC3 is in two columns"),
    ([(6, ("", "XPRECHARGE"))], "XPRECHARGE is in two columns"),
    ([(6, ("", ""))], "a column leaves both rows empty"),
    ([(0, ("XCONTROL", "")), (6, ("XPRECHARGE", "XSENSE_P"))], "XPRECHARGE, XSENSE_P needs an sg13_lv_nmos"),
    ([(6, ("", "XSENSE_P")), (5, ("", "XSENSE_N2"))], r'"", XSENSE_N2 needs an sg13_lv_nmos'),
    ([(5, ("XSENSE_N2", "XSENSE_P")), (6, ("XSENSE_N1", ""))], "XSENSE_N2 and XSENSE_P have different lengths"),
    ([(0, ("XCONTROL", "")), (5, ("XSENSE_N2", "XPRECHARGE"))], "XSENSE_N2 and XPRECHARGE have different gates"),
])
def test_single_row_plans_are_still_checked(changes, message):
    with pytest.raises(ColumnPlanError, match=message):
        pairs_from_plan(read_cell(REPLICA), replica_plan(*changes))


def test_single_row_plan_leaving_a_device_out_fails():
    plan = replica_plan()[:-1]
    with pytest.raises(ColumnPlanError, match=r"devices in no column: \['XSENSE_P'\]"):
        pairs_from_plan(read_cell(REPLICA), plan)


@pytest.mark.parametrize("row, name", [("n", "XLOGIC2"), ("p", "XSENSE_P")])
def test_single_row_device_on_the_wrong_bulk_fails(row, name):
    cell = read_cell(REPLICA)
    wrong = {"n": "VDD", "p": "VSS"}[row]
    cell.devices = [dataclasses.replace(d, bulk=wrong) if d.name == name else d for d in cell.devices]
    with pytest.raises(ColumnPlanError, match="bulks must be VSS for nMOS and VDD for pMOS"):
        pairs_from_plan(cell, replica_plan())


def test_build_compares_drawn_and_listed_devices(tmp_path, monkeypatch):
    real = static_placer.count_devices
    monkeypatch.setattr(static_placer, "count_devices", lambda layout, cell: real(layout, cell) + 1)
    with pytest.raises(ColumnPlanError, match="replica: layout has 9 devices, netlist 8"):
        build(REPLICA, tmp_path / "a.gds", REPLICA_PLAN)


# A slot wider than a long gate's device steps out beside that gate's bare poly.
@pytest.mark.parametrize("long_first", [True, False])
@pytest.mark.parametrize("wide, stepped", [(0.96, True), (0.74, False)])
def test_wide_slot_keeps_its_space_from_a_long_gate(long_first, wide, stepped):
    long = nmos("XLONG", "VSS", "A", "X", w=0.74)
    long.l = 0.65e-6
    short = nmos("XSHORT", "VSS", "B", "Y", w=wide)
    devices = [long, short] if long_first else [short, long]
    cell = Subckt("step", ["A", "B", "X", "Y", "VDD", "VSS"], devices)
    placer = StaticPlacer()
    placer.draw(cell, [(d.name, "") for d in devices])
    r = placer.rules
    columns = columns_of(placer.elements)
    slot = placer.elements[placer.elements.index(columns["XLONG"]) + (1 if long_first else -1)]
    assert slot.nets["n"] == "VSS" and slot.contacted["n"]
    space = abs(slot.x - columns["XLONG"].x) - 0.65 / 2 - (r["Cnt_a"] / 2 + r["Cnt_c"])
    if stepped:
        assert space >= r["Gat_d"] - 1e-9
    else:
        assert abs(slot.x - columns["XLONG"].x) == pytest.approx(r["Cnt_a"] / 2 + r["Cnt_f"] + 0.65 / 2)
