from pathlib import Path

import pytest

from flank_quad import source
from flank_quad.hold import classify
from flank_quad.netlist import read_cell

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "source"
PLAN = """name = "fq_ss"

[first]
about = "the type 4 inverter of the joint sizing"
logic = [[0.8, 0.3]]
control = [0.96, 0.13]
load_length = 0.65

[third]
gate = "{gate}"
load_length = 0.85
"""


def write_plan(tmp_path, text):
    path = tmp_path / "fq_ss.source.toml"
    path.write_text(text)
    return path


def nand3_plan(tmp_path):
    return write_plan(tmp_path, PLAN.format(gate=ROOT / "cells" / "fq_nand3_t2" / "fq_nand3_t2.spice"))


def flat(sizes):
    return [value for pair in sizes for value in pair]


def test_committed_source_is_as_written(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert source.main(["--check"]) == 0


def test_changed_netlist_fails_check(tmp_path, monkeypatch):
    plan = nand3_plan(tmp_path)
    assert source.main([str(plan)]) == 0
    netlist = tmp_path / "fq_ss.spice"
    netlist.write_text(netlist.read_text().replace("l=0.85u", "l=0.8u"))
    assert source.main([str(plan), "--check"]) == 1


def test_nand3_copied():
    logic, control = source.copy_gate(ROOT / "cells" / "fq_nand3_t2" / "fq_nand3_t2.spice")
    assert flat(logic) == pytest.approx(flat([(0.8, 0.3)] * 3))
    assert control == pytest.approx((0.96, 0.13))


@pytest.mark.parametrize("name", ["two_strips", "two_strips_reversed"])
def test_longest_strip_in_either_order(name):
    logic, _ = source.copy_gate(CASES / f"{name}.spice")
    assert flat(logic) == pytest.approx([0.8, 0.3, 0.6, 0.5])


def test_weaker_of_equal_strips():
    logic, _ = source.copy_gate(CASES / "equal_strips.spice")
    assert flat(logic) == pytest.approx([0.5, 0.5])


def test_replica_follows_slowest_path_order():
    gate = classify(read_cell(CASES / "two_strips_reversed.spice"))
    path = source.slowest_path(gate)
    assert [device.name for device in path] == ["XA", "XB"]


def test_long_slot_gate_refused():
    with pytest.raises(source.SourceError, match="type 2 or 4"):
        source.copy_gate(ROOT / "cells" / "fq_inv_t1" / "fq_inv_t1.spice")


def test_replica_devices_and_columns(tmp_path):
    _, netlist, columns = source.build(nand3_plan(tmp_path))
    third = [line for line in netlist.splitlines() if line.startswith("XTHIRD_LOGIC")]
    assert len(third) == 3 and all(" REF " in line and "w=0.8u l=0.3u" in line for line in third)
    assert '["", "XTHIRD_SENSE_P"]' not in columns
    named = {line.split()[0] for line in netlist.splitlines() if line.startswith("X")}
    planned = {name for name in columns.replace('"', " ").replace(",", " ").replace("[", " ").replace("]", " ").split()
               if name.startswith("X")}
    assert named == planned


@pytest.mark.parametrize("text, message", [
    ('name = "fq_ss"\n[first]\nabout = "x"\nlogic = [[0.8, 0.3]]\ncontrol = [0.96, 0.13]\nload_length = 0.65\n',
     "no \\[third\\]"),
    (PLAN.format(gate="x") + "colour = 1\n", "unknown keys"),
    (PLAN.format(gate="x").replace("load_length = 0.65", "load_length = 0.1"), "at least 0.13"),
    (PLAN.format(gate="x").replace("[[0.8, 0.3]]", "[[0.8]]"), "width and a length"),
    (PLAN.format(gate="x").replace('about = "the type 4 inverter of the joint sizing"\n', ""), "about"),
    (PLAN.format(gate="x").replace('name = "fq_ss"', 'name = "fq_ss'), "fq_ss.source.toml"),
])
def test_bad_plan_fails(tmp_path, text, message):
    with pytest.raises(source.SourceError, match=message):
        source.read_plan(write_plan(tmp_path, text))


def test_missing_gate_fails(tmp_path):
    with pytest.raises(source.SourceError, match="not found"):
        source.read_plan(write_plan(tmp_path, PLAN.format(gate=tmp_path / "missing.spice")))


def test_missing_plan_fails(tmp_path):
    assert source.main([str(tmp_path / "missing.toml")]) == 1
