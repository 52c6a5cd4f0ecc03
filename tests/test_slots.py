import pytest

from conftest import CASES, ROOT
from flank_quad.slots import SlotMap, SlotMapError, read_slots


@pytest.mark.parametrize("cell, shape", [("fq_inv_t1", (1, 1, 3)), ("fq_inv_t3", (1, 1, 3)), ("fq_nand3_t2", (1, 3, 5))])
def test_cell_slot_maps(cell, shape):
    slot_map = read_slots(ROOT / f"cells/{cell}/{cell}.slots.toml")
    assert (slot_map.m, slot_map.n, slot_map.device_count) == shape
    assert slot_map.used == slot_map.m * slot_map.n
    assert slot_map.bridges == ()


def test_unused_slots_are_dropped_by_compaction():
    slot_map = SlotMap((("A", "", "B"), ("", "C", "")))
    assert (slot_map.m, slot_map.n, slot_map.device_count, slot_map.used) == (2, 3, 8, 3)
    assert slot_map.compacted(0) == ["A", "B"]
    assert slot_map.compacted(1) == ["C"]


def test_missing_slot_map_fails(tmp_path):
    with pytest.raises(SlotMapError, match="slot map not found"):
        read_slots(tmp_path / "none.slots.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.slots.toml", "not valid TOML"),
    ("unequal.slots.toml", r"unequal lengths \[1, 2\]"),
    ("number_slot.slots.toml", "not a string"),
    ("unknown_key.slots.toml", r"unknown keys \['control'\]"),
    ("bridged.slots.toml", "bridges are not supported by the placer yet"),
])
def test_broken_slot_maps_fail(case, message):
    with pytest.raises(SlotMapError, match=message):
        read_slots(CASES / case)


def test_map_with_no_strips_fails(tmp_path):
    path = tmp_path / "empty.slots.toml"
    path.write_text("strips = []\n")
    with pytest.raises(SlotMapError, match="list of strips"):
        read_slots(path)


def test_node_length_is_read(tmp_path):
    path = tmp_path / "map.slots.toml"
    path.write_text('strips = [["A"]]\nnode_length = 1.5\n')
    assert read_slots(path).node_length == 1.5


@pytest.mark.parametrize("value", ["-0.5", '"long"', "true"])
def test_node_length_must_be_a_length(tmp_path, value):
    path = tmp_path / "map.slots.toml"
    path.write_text(f'strips = [["A"]]\nnode_length = {value}\n')
    with pytest.raises(SlotMapError, match="node_length must be a length"):
        read_slots(path)
