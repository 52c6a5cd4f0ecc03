import tomllib

import pytest

from conftest import CASES, ROOT
from flank_quad import vectors as vc
from flank_quad.characterise import parse_vector, read_gate, walk

CONFIG = ROOT / "signoff" / "fq.toml"
CELLS = ROOT / "cells"


def gate_of(name):
    precharge = dict(vc.dynamic_cells(CONFIG))[name]
    return read_gate(CELLS / name / f"{name}.spice", precharge, name)


def configured(name):
    table = tomllib.loads(CONFIG.read_text())
    return next(entry["vectors"] for entry in table["cell"] if entry["name"] == name)


# the committed vectors

def test_configuration_holds_the_vectors_written_here():
    assert vc.generate(CONFIG, CELLS) == CONFIG.read_text()


@pytest.mark.parametrize("name", [name for name, _ in vc.dynamic_cells(CONFIG)])
def test_every_input_combination_reaches_an_evaluate(name):
    assert vc.missing_combinations(gate_of(name), configured(name)) == []


@pytest.mark.parametrize("name", [name for name, _ in vc.dynamic_cells(CONFIG)])
def test_arc_sequence_comes_first_and_unchanged(name):
    arcs = vc.ARC_SEQUENCES[name]
    assert configured(name)[:len(arcs)] == arcs


@pytest.mark.parametrize("name", [name for name, _ in vc.dynamic_cells(CONFIG)])
def test_inputs_fall_only_while_the_gate_precharges(name):
    gate = gate_of(name)
    states, _ = walk(gate, [parse_vector(text, name) for text in configured(name)])
    for before, after in zip(states, states[1:]):
        for pin in gate.inputs:
            if before[pin] > after[pin]:
                assert after[gate.top] == 1, f"{pin} falls in {after}"


# the check

def test_nand3_arc_sequence_alone_misses_five_combinations():
    missing = vc.missing_combinations(gate_of("fq_nand3_t2"), vc.ARC_SEQUENCES["fq_nand3_t2"])
    assert missing == [(0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 0)]


def test_one_cycle_left_out_is_missing():
    vectors = configured("fq_nand3_t2")
    evaluate = len(vc.ARC_SEQUENCES["fq_nand3_t2"]) + 2
    assert vectors[evaluate] == "P3=1"
    assert vc.missing_combinations(gate_of("fq_nand3_t2"), vectors[:evaluate] + vectors[evaluate + 1:]) == [(0, 1, 1)]


def test_unjudged_evaluate_does_not_count():
    # B rising while P3 is high in the arc sequence is judged, so 111 still reaches an evaluate
    vectors = [f"? {text}" if text == "P3=1" else text for text in configured("fq_nand3_t2")]
    missing = vc.missing_combinations(gate_of("fq_nand3_t2"), vectors)
    assert len(missing) == 7 and (1, 1, 1) not in missing


def test_order_is_fixed_by_the_seed():
    gate, arcs = gate_of("fq_nand3_t2"), vc.ARC_SEQUENCES["fq_nand3_t2"]
    assert vc.combination_tail(gate, arcs) == vc.combination_tail(gate, arcs, vc.SEED)
    assert vc.combination_tail(gate, arcs, 2) != vc.combination_tail(gate, arcs, vc.SEED)


# inputs

def test_cell_without_an_arc_sequence_fails():
    with pytest.raises(vc.VectorError, match="fq_inv_t9 has no arc sequence"):
        vc.vectors_for("fq_inv_t9", "P1", CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vc.VectorError, match="not found"):
        vc.vectors_for("fq_inv_t1", "P1", tmp_path)


def test_entry_without_vectors_fails():
    text = '[[cell]]\nname = "fq_inv_t1"\nprecharge = "P1"\n'
    with pytest.raises(vc.VectorError, match="has no vectors"):
        vc.rewrite(text, "fq_inv_t1", ["P1=1"])


def test_missing_entry_fails():
    with pytest.raises(vc.VectorError, match="no \\[\\[cell\\]\\] entry named fq_inv_t4"):
        vc.rewrite(CONFIG.read_text(), "fq_inv_t4", [])


def test_check_fails_on_a_changed_copy(tmp_path):
    config = tmp_path / "fq.toml"
    config.write_text(CONFIG.read_text().replace('"A=0 B=1", ', '', 1))
    with pytest.raises(SystemExit, match="differs from the vectors written here"):
        vc.main(["--config", str(config), "--cells", str(CELLS), "--check"])


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "fq.toml"
    config.write_text((CASES / "garbled.slots.toml").read_text())
    with pytest.raises(SystemExit, match="vectors: "):
        vc.main(["--config", str(config), "--cells", str(CELLS), "--check"])
