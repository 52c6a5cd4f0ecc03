import math
from pathlib import Path

import pytest

from flank_quad import hold
from flank_quad.hold import (
    HAND_TOLERANCE,
    Cell,
    HandCheck,
    HoldError,
    build_deck,
    classify,
    deck_text,
    hold_states,
    judge_hand_check,
    read_cells,
    read_run_figures,
    read_short_slots,
    shortest_lines,
)
from flank_quad.netlist import read_cell
from flank_quad.ngspice import Deck, run_deck
from flank_quad.swing import CORNERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HOLD_CASES = CASES / "hold"
CONFIG = Path("signoff/fq.toml")
CASE_SLOTS = Path("tests/cases/hold/short_slots.toml")

DECK_SLOTS = hold.SHORT_SLOTS


def gate_of(cell, path=None):
    return classify(read_cell(path or ROOT / "cells" / cell / f"{cell}.spice", cell))


# Hold states

@pytest.mark.parametrize("cell", ["fq_inv_t1", "fq_inv_t3"])
def test_inverter_holds_with_its_input_low(cell):
    gate = gate_of(cell)
    assert gate.control_at_y and hold_states(gate) == ["0"]


def test_nand3_holds_with_two_inputs_high():
    gate = gate_of("fq_nand3_t2")
    assert not gate.control_at_y and gate.type == 2
    assert hold_states(gate) == ["011", "101", "110"]


def test_aoi22_holds_in_every_state_with_a_strip_one_device_short():
    gate = gate_of("fq_aoi22_t3", HOLD_CASES / "fq_aoi22_t3.spice")
    assert gate.inputs == ("A", "B", "C", "D")
    assert hold_states(gate) == ["0001", "0010", "0100", "0101", "0110", "1000", "1001", "1010"]


@pytest.mark.parametrize(
    "path, cell, message",
    [
        (HOLD_CASES / "gate_on_vdd.spice", "fq_inv_t1", "gate on VDD"),
        (CASES / "no_precharge.spice", "fq_inv_t1", "diode-connected"),
        (CASES / "control_at_y.spice", "fq_nand3_t2", "may not have its control device at Y"),
    ],
)
def test_device_that_cannot_be_classified_fails(path, cell, message):
    with pytest.raises(HoldError, match=message):
        gate_of(cell, path)


# Short slots

def test_case_short_slots_give_the_longest_w3():
    slots = read_short_slots(ROOT / CASE_SLOTS)
    assert hold.longest(slots, "w3_ns") == 3.0


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.toml", "not found"),
        ("garbled_short_slots.toml", "garbled_short_slots.toml"),
        ("no_ss_125.toml", r"missing \['ss_125'\]"),
        ("text_width.toml", "positive number"),
    ],
)
def test_missing_or_garbled_short_slots_fail_the_deck(name, message):
    with pytest.raises(HoldError, match=message):
        build_deck(CONFIG, Path("tests/cases/hold") / name, root=ROOT)


def test_short_slots_of_the_sizing_sweep_are_read_and_a_foreign_key_fails(tmp_path):
    text = "".join(
        f"[{point}]\nw1_ns = 2.0\nw3_ns = 4.0\nw3_register_ns = 0.5\nnand3_mhz = 40.0\n\n"
        for point in hold.SLOT_POINTS
    )
    path = tmp_path / "short_slots.toml"
    path.write_text(text)
    assert hold.longest(read_short_slots(path), "w3_ns") == 4.0
    path.write_text(text.replace("nand3_mhz", "nand_mhz"))
    with pytest.raises(HoldError, match="no key but"):
        read_short_slots(path)


# Deck

def test_committed_deck_equals_a_fresh_one():
    assert (ROOT / "benches" / "hold.spice").read_text() == build_deck(CONFIG, DECK_SLOTS, root=ROOT)


def test_check_fails_on_a_changed_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    changed = tmp_path / "hold.spice"
    changed.write_text((ROOT / "benches" / "hold.spice").read_text().replace("200 ns", "300 ns"))
    arguments = ["--check", "--short-slots", str(DECK_SLOTS), "--out"]
    assert hold.main([*arguments, str(changed)]) == 1
    assert hold.main([*arguments, str(ROOT / "benches" / "hold.spice")]) == 0


def test_deck_names_every_state_figure():
    text = build_deck(CONFIG, CASE_SLOTS, root=ROOT)
    for figure in ("hold_fq_inv_t1_0_ns", "hold_fq_nand3_t2_011_ns", "hold_fq_nand3_t2_110_ns",
                   "hold_fq_nand3_t2_ns", "hold_fq_nand3_t2_control_off_ns", "hold_ns"):
        assert f"print {figure}\n" in text
    assert "control_off_fq_inv" not in text
    assert text.startswith("* hold: written by python -m flank_quad.hold")


def test_aoi22_deck_drives_each_state_from_its_levels():
    cells, readers = read_cells(CONFIG, ROOT)
    gate = gate_of("fq_aoi22_t3", HOLD_CASES / "fq_aoi22_t3.spice")
    levels = {"A": (0.08, 0.45), "B": (0.08, 0.45), "Y": (0.08, 0.45)}
    cell = Cell(gate, levels, tuple(hold_states(gate)))
    text = deck_text([cell], readers)
    assert "Va_fq_aoi22_t3_1001 a_fq_aoi22_t3_1001 0 0.45\n" in text
    assert "Vb_fq_aoi22_t3_1001 b_fq_aoi22_t3_1001 0 0.08\n" in text
    # C and D have no levels, so they are static inputs
    assert "Vc_fq_aoi22_t3_1001 c_fq_aoi22_t3_1001 0 0\n" in text
    assert "Vd_fq_aoi22_t3_1001 d_fq_aoi22_t3_1001 0 {vdd}\n" in text
    assert "yr_held_fq_aoi22_t3_1001 vdd 0 fq_inv_t1\n" in text


def shortest(values, tmp_path, carried=None):
    names = [f"hold_{name}_ns" for name in values]
    lines = [f"let {name} = {value}" for name, value in zip(names, values.values())]
    if carried:
        lines += [f"let off_{index} = {value}" for index, value in enumerate(carried)]
        lines += shortest_lines("least", names, ("paired", [f"off_{index}" for index in range(len(carried))]))
        lines.append("print paired")
    else:
        lines += shortest_lines("least", names)
    lines.append("print least")
    text = "\n".join(["* shortest", "R1 a 0 1k", "V1 a 0 1", ".control", "op", *lines, ".endc", ".end", ""])
    return run_deck(Deck("shortest", text, ("least", "paired") if carried else ("least",)), tmp_path)


@pytest.mark.parametrize("values, least", [({"a": 82.5, "b": 72.2}, 72.2), ({"a": 72.2, "b": 82.5}, 72.2)])
def test_shortest_over_cells_in_either_order(values, least, tmp_path):
    assert shortest(values, tmp_path)["least"] == pytest.approx(least)


@pytest.mark.parametrize("values, paired", [({"a": 99.4, "b": 72.2}, 2.0), ({"a": 72.2, "b": 99.4}, 1.0)])
def test_control_off_figure_follows_the_shortest_state(values, paired, tmp_path):
    found = shortest(values, tmp_path, carried=[1.0, 2.0])
    assert found["least"] == pytest.approx(72.2) and found["paired"] == pytest.approx(paired)


# Hand check

SIMULATED = 200e-9
CAP = 5e-15
START = 0.70
THRESHOLD = 0.47


def hand(error=0.0, charge=None, seconds_per_farad=None, least_current=9e-9, simulated=SIMULATED, start=START):
    check = HandCheck("fq_inv_t1", "0", start, THRESHOLD, simulated)
    charge = -CAP * (START - THRESHOLD) if charge is None else charge
    seconds_per_farad = SIMULATED * (1 + error) / CAP if seconds_per_farad is None else seconds_per_farad
    return judge_hand_check(check, charge, seconds_per_farad, least_current)


def test_hand_check_on_the_simulated_hold_passes():
    check = hand()
    assert not check.failures and check.capacitance == pytest.approx(CAP)


@pytest.mark.parametrize("sign", [-1, 1])
def test_hand_check_just_inside_and_just_past_its_tolerance(sign):
    assert not hand(sign * (HAND_TOLERANCE - 0.001)).failures
    past = hand(sign * (HAND_TOLERANCE + 0.001))
    assert len(past.failures) == 1 and f"beyond {HAND_TOLERANCE * 100:g} %" in past.failures[0]


@pytest.mark.parametrize("charge", [0.0, 1e-16])
def test_capacitance_that_is_not_positive_fails(charge):
    assert any("C of" in reason for reason in hand(charge=charge).failures)


@pytest.mark.parametrize("value", [0.0, -1e12, math.inf, math.nan])
def test_integral_that_is_not_positive_fails(value):
    assert any("integral of dV / I(V)" in reason for reason in hand(seconds_per_farad=value).failures)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_current_that_is_not_positive_fails(value):
    assert any("least leakage over the swing" in reason for reason in hand(least_current=value).failures)


@pytest.mark.parametrize("start", [THRESHOLD, THRESHOLD - 0.01])
def test_start_at_or_below_the_threshold_fails(start):
    assert "not above the threshold" in hand(start=start).failures[0]


@pytest.mark.parametrize("simulated", [0.0, hold.WINDOW])
def test_hold_of_zero_or_at_the_window_fails(simulated):
    assert hand(simulated=simulated).failures


RUN_LOG = """start_fq_inv_t1_0   =  7.018300e-01
threshold_fq_inv_t1_0 = 4.7190000000e-01
hold_fq_inv_t1_0_ns = 2.0170000000e+02
hold_fq_inv_t1_ns = 2.0170000000e+02
"""


def test_run_log_gives_the_worst_state_and_its_levels(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RUN_LOG)
    check = read_run_figures(log, "fq_inv_t1", ("0",))
    assert (check.state, check.start, check.threshold) == ("0", 0.70183, 0.4719)
    assert check.simulated == pytest.approx(201.7e-9)


@pytest.mark.parametrize("left_out", ["hold_fq_inv_t1_ns", "threshold_fq_inv_t1_0", "start_fq_inv_t1_0"])
def test_run_log_without_a_figure_fails(left_out, tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in RUN_LOG.splitlines() if not line.startswith(left_out + " ")))
    with pytest.raises(HoldError, match=left_out):
        read_run_figures(log, "fq_inv_t1", ("0",))


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(HoldError, match="not found"):
        read_run_figures(tmp_path / "run.log", "fq_inv_t1", ("0",))


def test_hand_deck_without_an_extracted_netlist_fails(tmp_path):
    cells, readers = read_cells(CONFIG, ROOT)
    check = HandCheck("fq_inv_t1", "0", START, THRESHOLD, SIMULATED)
    with pytest.raises(HoldError, match="is missing"):
        hold.hand_deck(cells[0], readers["fq_inv_t3"], check, CORNERS["ss"], tmp_path)
