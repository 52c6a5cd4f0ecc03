import math
import stat
from pathlib import Path

import pytest

from flank_quad import sizing
from flank_quad.netlist import read_cell
from flank_quad.ngspice import Outcome, SimulationError, parse_figures, run_deck, run_decks
from flank_quad.placer import Placer
from flank_quad.slots import SlotMap, read_slots
from flank_quad.sizing import (
    COLD,
    CORNER_POINTS,
    FAMILIES,
    GATE_TYPES,
    HOLD_ROW,
    MARGIN,
    CornerFigures,
    Device,
    Hold,
    HoldDeck,
    Point,
    Result,
    Sizes,
    SizingError,
    Width,
    best,
    chain_margin,
    constraint_misses,
    corner_figures,
    cycle_deck,
    EVALUATE_TOLERANCE,
    HandCheck,
    Run,
    hand_checks,
    judge_hand_check,
    results_text,
    held_low_windows,
    hold_figures,
    input_points,
    marks,
    misses,
    placed_width,
    read_wiring,
    slot,
    subckt_text,
)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CONFIG = ROOT / "signoff" / "fq.toml"
CASES = ROOT / "tests" / "cases" / "sizing"
H0 = 0.08
L1 = 0.45

EXTRACTED = {
    "fq_inv_t1": """* fq_inv_t1, extracted
.subckt fq_inv_t1 A P1 P2 Y VDD VSS
X0 Y__label2xt0 P1__label4xt0 P1__label4xt1 VSS sg13_lv_nmos w=0.4u l=0.3u
X1 P1__label4xt2 A n1 VSS sg13_lv_nmos w=0.5u l=0.3u
X2 n1 P2 Y__label2xt0 VSS sg13_lv_nmos w=0.3u l=0.13u
Rw0 Y Y__label2xt0 17.1518
Cw0 A Y__label2xt0 4.81e-18
Cw1 P1__label4xn0 Y__label2xt0 5.827e-17
Cw2 P1__label4xt0 Y__label2xt0
+ 2.9135e-17
Cw3 P2 Y__label2xt0 0.01464f
Cw4 VSS Y__label2xt0 3.248e-17
Cw5 Y__label2xt0 n1 3.53e-18
Cw6 Y Y__label2xt0 1e-16
Cw7 P1__label4xn0 VSS 2.365e-16
Cw8 Y__label2xt0 a_12_34# 1e-18
.ends fq_inv_t1
""",
    "fq_inv_t3": """.subckt fq_inv_t3 A P3 P4 Y VDD VSS
Cw0 P3 Y 0.1f
.ends fq_inv_t3
""",
    "fq_nand3_t2": """.subckt fq_nand3_t2 A B C P2 P3 Y VDD VSS
Cw0 P2 Y 0.1f
Cw1 n2 Y 0.01f
.ends fq_nand3_t2
""",
}


def plain_wiring():
    return {kind: sizing.Wiring(gate.cell, {"VSS": 0.17e-15}) for kind, gate in GATE_TYPES.items()}


def extracted_folder(folder):
    folder.mkdir(exist_ok=True)
    for cell, text in EXTRACTED.items():
        (folder / f"{cell}.spice").write_text(text)
    return folder


def figures(**changes):
    values = dict(
        precharged_high=0.60,
        held_high=0.56,
        held_high_state="0",
        held_low=0.0,
        lifted_low=0.1,
        evaluate=1e-9,
        evaluate_start=0.6,
        total_cap=5e-15,
        receiver_cap=1e-15,
        precharge_step=0.05,
        control_step=0.03,
    )
    values.update(changes)
    return CornerFigures(**values)


def result(family="inverter", cold=None, hold=300e-9, sites=5, sizes=None, refusal=None):
    point = Point(FAMILIES[family], sizes or FAMILIES[family].present)
    corners = {corner.name: figures() for corner in CORNER_POINTS}
    corners[COLD.name] = figures(**(cold or {}))
    return Result(point, Width(sites, refusal), corners, Hold(hold, "0", 0.03))


def resized(logic_width):
    present = FAMILIES["inverter"].present
    return Sizes(present.precharge, present.control, Device(logic_width, 0.3))


# Levels

def test_point_at_every_level_passes():
    assert misses(result(), H0, L1) == []


def test_held_high_1_mv_under_the_margin_fails():
    assert misses(result(cold={"held_high": L1 + MARGIN}), H0, L1) == []
    found = misses(result(cold={"held_high": L1 + MARGIN - 0.001}), H0, L1)
    assert len(found) == 1 and found[0].startswith("held high at ss_m40")


def test_held_low_1_mv_over_the_margin_fails():
    assert misses(result(cold={"held_low": H0 - MARGIN}), H0, L1) == []
    found = misses(result(cold={"held_low": H0 - MARGIN + 0.001}), H0, L1)
    assert len(found) == 1 and found[0].startswith("held low at ss_m40")


def test_hold_1_ns_under_the_row_fails():
    assert misses(result(hold=HOLD_ROW), H0, L1) == []
    assert misses(result(hold=HOLD_ROW - 1e-9), H0, L1) == ["hold 199 ns"]


def test_hold_beyond_its_window_passes():
    assert misses(result(hold=None), H0, L1) == []


@pytest.mark.parametrize("family", ["inverter", "nand3"])
def test_evaluate_just_over_the_slot_fails(family):
    limit = slot(FAMILIES[family], COLD)
    assert misses(result(family, cold={"evaluate": limit}), H0, L1) == []
    found = misses(result(family, cold={"evaluate": limit + 1e-12}), H0, L1)
    assert len(found) == 1 and found[0].startswith("evaluate at ss_m40")


def test_slots_are_the_long_and_the_short_slot():
    assert slot(FAMILIES["inverter"], COLD) == pytest.approx(8.4e-9)
    assert slot(FAMILIES["inverter"], CORNER_POINTS[3]) == pytest.approx(3.4e-9)
    assert slot(FAMILIES["nand3"], COLD) == pytest.approx(1.5e-9)


def test_evaluate_beyond_its_window_fails():
    assert constraint_misses(result(cold={"evaluate": None}), H0)


def test_point_the_placer_refuses_fails():
    assert misses(result(refusal="too wide"), H0, L1) == ["not drawn by the placer"]


def test_failed_run_fails_the_point():
    broken = result()
    broken.failures.append("deck: broken")
    assert constraint_misses(broken, H0) == ["run failed: deck: broken"]


def test_chain_margin_is_the_least_over_corners_and_levels():
    point = result(cold={"held_high": 0.49, "held_low": 0.0})
    assert chain_margin(point, H0, L1) == pytest.approx(0.04)
    point = result(cold={"held_high": 0.60, "held_low": 0.05})
    assert chain_margin(point, H0, L1) == pytest.approx(0.03)


# Best point

@pytest.mark.parametrize("reverse", [False, True])
def test_best_point_in_either_order(reverse):
    low = result(cold={"held_high": 0.51}, sizes=resized(0.3))
    high = result(cold={"held_high": 0.52}, sizes=resized(0.4))
    pair = [high, low][::-1] if reverse else [high, low]
    assert best(pair, H0, L1) is high


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_margins_go_to_the_narrower_point(reverse):
    wide = result(sites=6, sizes=resized(0.3))
    narrow = result(sites=5, sizes=resized(0.4))
    pair = [wide, narrow][::-1] if reverse else [wide, narrow]
    assert best(pair, H0, L1) is narrow


def test_best_point_skips_a_larger_margin_that_does_not_hold():
    short = result(cold={"held_high": 0.60}, hold=150e-9, sizes=resized(0.3))
    holds = result(cold={"held_high": 0.52}, sizes=resized(0.4))
    assert best([short, holds], H0, L1) is holds
    assert best([short], H0, L1) is None


# Figures from a run

def test_whole_log_of_a_real_run_is_read():
    point = Point(FAMILIES["inverter"], FAMILIES["inverter"].present)
    built = cycle_deck(point, COLD, plain_wiring(), H0, L1)
    values = parse_figures((CASES / "cycle_ss_m40.txt").read_text(), built.deck.figures)
    found = corner_figures(built, values, H0, L1)
    assert found.precharged_high == pytest.approx(0.5800784)
    assert found.held_high == pytest.approx(0.5543132)
    assert found.held_low == pytest.approx(-0.008544263)
    assert found.evaluate == pytest.approx(3.871969e-9)
    assert found.settle == pytest.approx(3.943796e-9)
    assert found.kick == pytest.approx(0.04167286)
    assert found.precharge == pytest.approx(5.262035e-10)
    assert found.total_cap == pytest.approx((1.94275e-15 + 6.7207e-16) / (L1 - H0))


def test_garbled_log_fails():
    point = Point(FAMILIES["inverter"], FAMILIES["inverter"].present)
    built = cycle_deck(point, COLD, plain_wiring(), H0, L1)
    with pytest.raises(SimulationError, match="held_high has an unparsable value"):
        parse_figures((CASES / "garbled_ss_m40.txt").read_text(), built.deck.figures)


def test_truncated_log_fails():
    point = Point(FAMILIES["inverter"], FAMILIES["inverter"].present)
    built = cycle_deck(point, COLD, plain_wiring(), H0, L1)
    with pytest.raises(SimulationError, match="missing from the ngspice output"):
        parse_figures((CASES / "truncated_ss_m40.txt").read_text(), built.deck.figures)


def test_garbled_ngspice_output_fails_the_sweep(tmp_path, monkeypatch):
    program = tmp_path / "fake-ngspice"
    program.write_text(f"#!/bin/sh\ncat {CASES / 'garbled_ss_m40.txt'}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(sizing, "run_decks", lambda decks, work, workers: run_decks(decks, work, workers, str(program)))
    out = tmp_path / "sizing.md"
    code = sizing.main([
        "--extracted", str(extracted_folder(tmp_path / "extracted")), "--out", str(out), "--work", str(tmp_path / "runs"),
        "--family", "nand3", "--grid", "present", "--config", str(CONFIG), "--cells", str(CELLS), "--workers", "2",
    ])
    text = out.read_text()
    assert code == 1
    assert "No point holds" in text and "unparsable" in text


def test_crossing_at_the_end_of_its_window_is_none():
    assert sizing.crossing(5e-9, 10e-9, 40e-9) == 5e-9
    assert sizing.crossing(30e-9 - sizing.LIMIT_GUARD / 2, 10e-9, 40e-9) is None


def test_hold_takes_the_worst_state_and_a_start_below_the_threshold():
    built = HoldDeck(None, None, ("011", "110"), 10e-9, 510e-9)
    values = {"start_011": 0.7, "step_011": 0.1, "hold_011": 300e-9, "start_110": 0.7, "step_110": 0.1,
              "hold_110": 250e-9}
    assert hold_figures(built, values, L1) == Hold(250e-9, "110", 0.1)
    values["start_011"] = 0.54
    assert hold_figures(built, values, L1).time == 0.0
    values["start_011"], values["hold_110"] = 0.7, 500e-9 - sizing.LIMIT_GUARD / 2
    assert hold_figures(built, values, L1) == Hold(300e-9, "011", 0.1)


def test_share_state_is_kept_when_it_holds_less():
    point = Point(FAMILIES["nand3"], FAMILIES["nand3"].present)
    built = cycle_deck(point, COLD, plain_wiring(), H0, L1)
    values = dict.fromkeys(built.deck.figures, 0.5)
    values.update(qdriver=-1e-15, qreceiver=-1e-15, evaluate=2e-9, held_high=0.53, held_high_share=0.49)
    found = corner_figures(built, values, H0, L1)
    assert (found.held_high_state, found.held_high) == ("110", 0.49)


# Hand check of the evaluate time

START = 0.473
CAP = 2.8e-15
SIMULATED = 2.01e-9


def present_point(family="inverter"):
    return Point(FAMILIES[family], FAMILIES[family].present)


def hand_check(estimate=1.94e-9, start=START, simulated=SIMULATED, charge=None, seconds_per_farad=None,
               middle_current=0.583e-6):
    charge = -CAP * (start - H0) if charge is None else charge
    seconds_per_farad = estimate / CAP if seconds_per_farad is None else seconds_per_farad
    return judge_hand_check(present_point(), COLD, H0, start, simulated, charge, seconds_per_farad, middle_current)


def test_hand_check_of_the_reported_inverter_passes():
    check = hand_check()
    assert check.result == "pass"
    assert check.capacitance == pytest.approx(CAP) and check.estimate == pytest.approx(1.94e-9)


@pytest.mark.parametrize("sign", [-1, 1])
def test_estimate_just_inside_the_tolerance_passes_and_just_past_it_fails(sign):
    inside = hand_check(estimate=SIMULATED * (1 + sign * (EVALUATE_TOLERANCE - 0.001)))
    past = hand_check(estimate=SIMULATED * (1 + sign * (EVALUATE_TOLERANCE + 0.001)))
    assert inside.failure is None
    assert "beyond 15 %" in past.failure and past.result == past.failure


@pytest.mark.parametrize("start", [H0, H0 - 0.01])
def test_evaluate_that_starts_at_or_below_the_highest_0_fails(start):
    check = hand_check(start=start, charge=-1e-16)
    assert "not above the highest 0" in check.failure
    assert check.capacitance is None and check.estimate is None


@pytest.mark.parametrize("start", [H0, H0 - 0.01])
def test_no_stack_deck_is_built_at_or_below_the_highest_0(start):
    with pytest.raises(SizingError, match="not above the highest 0"):
        sizing.stack_deck(present_point(), COLD, plain_wiring(), H0, L1, start)


@pytest.mark.parametrize("charge", [0.0, 1e-16])
def test_zero_or_negative_capacitance_fails(charge):
    assert "C of" in hand_check(charge=charge).failure


@pytest.mark.parametrize("value", [0.0, -1e12, math.inf])
def test_integral_that_is_not_a_positive_number_fails(value):
    assert "integral of dV / I(V)" in hand_check(seconds_per_farad=value).failure


@pytest.mark.parametrize("value", [0.0, -1e-7, math.inf])
def test_current_that_is_not_a_positive_number_fails(value):
    assert "current at mid-swing" in hand_check(middle_current=value).failure


def test_missing_simulated_evaluate_fails():
    assert "no evaluate to compare with" in hand_check(simulated=None).failure


@pytest.mark.parametrize("name", ["start", "simulated", "charge", "seconds_per_farad", "middle_current"])
def test_nan_figure_fails(name):
    check = hand_check(**{name: math.nan})
    assert check.failure and "beyond" not in check.failure


def stack_outcomes(calls, **figures):
    values = dict(charge=-CAP * (START - H0), seconds_per_farad=1.94e-9 / CAP, middle_current=0.583e-6, **figures)

    def run(decks, work, workers):
        calls.append([deck.name for deck in decks])
        return [Outcome(deck.name, Path(work), figures=values) for deck in decks]

    return run


def cold_result(family, **cold):
    return result(family, cold=dict(dict(evaluate_start=START, evaluate=SIMULATED), **cold))


def test_start_below_the_highest_0_fails_the_run_before_its_deck_is_built(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(sizing, "run_decks", stack_outcomes(calls))
    run = Run(H0, L1, plain_wiring())
    checks = hand_checks(run, [cold_result("inverter"), cold_result("nand3", evaluate_start=H0 - 0.01)], tmp_path, 1)
    assert calls == [[f"{present_point().name}_{COLD.name}_stack"]]
    assert checks[0].result == "pass"
    assert "not above the highest 0" in checks[1].failure
    assert run.failures == [checks[1].message] and present_point("nand3").name in run.failures[0]


def test_missing_cold_run_and_failed_stack_deck_fail_the_run(tmp_path, monkeypatch):
    missing = cold_result("inverter")
    del missing.corners[COLD.name]

    def broken(decks, work, workers):
        return [Outcome(deck.name, Path(work), error=f"{deck.name}: ngspice exited with status 1") for deck in decks]

    monkeypatch.setattr(sizing, "run_decks", broken)
    run = Run(H0, L1, plain_wiring())
    checks = hand_checks(run, [missing, cold_result("nand3")], tmp_path, 1)
    assert f"no {COLD.name} run" in checks[0].failure
    assert "exited with status 1" in checks[1].failure
    assert len(run.failures) == 2


def test_results_table_gives_the_result_of_each_hand_check():
    run = Run(H0, L1, plain_wiring())
    run.checks = [hand_check(), hand_check(estimate=3e-9)]
    run.checks.append(HandCheck(present_point("nand3"), COLD, None, None, None, None, None, "no ss_m40 run"))
    text = results_text(run, "python -m flank_quad.sizing", "build/extracted")
    rows = [line for line in text.splitlines() if line.startswith(f"| {present_point().sizes.label} | {COLD.name}")]
    assert rows[0].endswith("| 1.94 | 2.01 | pass |")
    assert "beyond 15 %" in rows[1]
    assert f"| {COLD.name} | - | - | - | - | - | no ss_m40 run |" in text
    assert "within 15 % of the simulated evaluate" in text


def test_failed_hand_check_makes_main_return_1(tmp_path, monkeypatch):
    def sweep(points, extracted, work, workers, highest_0, lowest_1, cells):
        run = Run(highest_0, lowest_1, plain_wiring())
        run.checks = [hand_check(estimate=3e-9)]
        run.failures = [run.checks[0].message]
        return run

    monkeypatch.setattr(sizing, "run_sweep", sweep)
    out = tmp_path / "sizing.md"
    code = sizing.main(["--out", str(out), "--config", str(CONFIG), "--grid", "present"])
    assert code == 1
    assert "hand check of inverter_" in out.read_text()


# Wiring

def test_wiring_sums_the_y_pieces_by_the_net_they_reach(tmp_path):
    wiring = read_wiring(extracted_folder(tmp_path), GATE_TYPES["t1"])
    assert wiring.coupling["P1"] == pytest.approx(5.827e-17 + 2.9135e-17)
    assert wiring.coupling["P2"] == pytest.approx(14.64e-18)
    assert wiring.coupling["VSS"] == pytest.approx(3.248e-17 + 1e-18)
    assert wiring.coupling["n1"] == pytest.approx(3.53e-18)
    assert wiring.total == pytest.approx(4.81e-18 + 5.827e-17 + 2.9135e-17 + 14.64e-18 + 3.248e-17 + 3.53e-18 + 1e-18)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="signoff extract"):
        read_wiring(tmp_path, GATE_TYPES["t1"])


def test_main_reports_a_missing_extracted_netlist(tmp_path, capsys):
    out = tmp_path / "sizing.md"
    code = sizing.main(["--extracted", str(tmp_path), "--out", str(out), "--config", str(CONFIG), "--grid", "present"])
    assert code == 2
    assert "fq_inv_t1.spice is missing" in capsys.readouterr().err
    assert not out.exists()


def test_extracted_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "fq_inv_t1.spice").write_text(EXTRACTED["fq_inv_t3"])
    with pytest.raises(SizingError, match="no .subckt fq_inv_t1"):
        read_wiring(tmp_path, GATE_TYPES["t1"])


# Templates and width

def cell_sizes(cell):
    devices = {device.name: device for device in cell.devices}
    device = lambda name: Device(round(devices[name].w * 1e6, 3), round(devices[name].l * 1e6, 3))
    return Sizes(device("XPRE"), device("XCTL"), device("XA"))


@pytest.mark.parametrize("kind", ["t1", "t3", "t2"])
def test_template_is_the_cell_at_its_own_sizes(tmp_path, kind):
    gate = GATE_TYPES[kind]
    cell = read_cell(CELLS / gate.cell / f"{gate.cell}.spice", gate.cell)
    path = tmp_path / f"{gate.cell}.spice"
    path.write_text(subckt_text(gate, cell_sizes(cell)) + "\n")
    written = read_cell(path, gate.cell)
    assert written.ports == cell.ports
    assert len(written.devices) == len(gate.inputs) + 2
    shape = lambda d: (d.name, d.drain, d.gate, d.source, d.bulk, d.model, round(d.w * 1e9), round(d.l * 1e9))
    assert sorted(map(shape, written.devices)) == sorted(map(shape, cell.devices))


def test_present_sizes_are_those_of_the_drawn_cells():
    assert FAMILIES["inverter"].present == Sizes(Device(0.4, 0.5), Device(0.3, 0.13), Device(0.5, 0.8), 8.0)
    assert FAMILIES["nand3"].present == Sizes(Device(0.4, 0.3), Device(0.96, 0.13), Device(0.8, 0.3), 12.0)
    assert sizing.RECEIVER_SIZES == Sizes(Device(0.8, 0.5), Device(0.3, 0.13), Device(0.5, 0.8), 4.0)


def test_node_capacitor_and_wiring_are_written_on_y():
    text = subckt_text(GATE_TYPES["t1"], Sizes(*FAMILIES["inverter"].present.devices, 2.0),
                       sizing.Wiring("fq_inv_t1", {"P1": 1e-16}))
    assert "Cwire_P1 Y P1 1.000000e-16" in text and "Cnode Y VSS 2.000000e-15" in text


@pytest.mark.parametrize("kind", ["t1", "t2"])
def test_width_is_that_of_the_cell_without_extra_node_diffusion(kind):
    gate = GATE_TYPES[kind]
    cell = read_cell(CELLS / gate.cell / f"{gate.cell}.spice", gate.cell)
    slot_map = read_slots(CELLS / gate.cell / f"{gate.cell}.slots.toml")
    placer = Placer()
    placer.draw(cell, SlotMap(slot_map.strips, slot_map.bridges))
    assert placed_width(gate, cell_sizes(cell), CELLS) == Width(placer.sites)


def test_present_widths():
    assert placed_width(GATE_TYPES["t1"], FAMILIES["inverter"].present, CELLS) == Width(7)
    assert placed_width(GATE_TYPES["t2"], FAMILIES["nand3"].present, CELLS) == Width(7)


def test_device_too_wide_for_the_strip_is_refused_with_its_width():
    sizes = Sizes(Device(0.4, 0.3), Device(1.6, 0.13), Device(1.6, 0.3))
    width = placed_width(GATE_TYPES["t2"], sizes, CELLS)
    assert not width.drawn and "NWell" in width.refusal and width.sites >= 7


def test_grid_holds_the_present_sizes():
    for family in FAMILIES.values():
        assert sum(point.is_present for point in sizing.grid_points(family)) == 1
    counts = {name: len(sizing.grid_points(family)) for name, family in FAMILIES.items()}
    assert counts == {"inverter": 24, "short_inverter": 24, "nand3": 24, "aoi22": 12, "rotator": 8}


# Timing

def test_held_low_leaves_out_the_reader_precharge_of_a_type_1_gate():
    timing = COLD.timing
    at = marks(GATE_TYPES["t1"], timing, 1)
    edge = timing.edge
    half = timing.period / 2
    start = timing.cycle_start(1)
    assert held_low_windows(at, edge) == [
        pytest.approx((start + half - timing.gap - edge / 2, start + half - edge / 2)),
        pytest.approx((start + half + timing.short_slot + edge / 2, start + timing.period - edge / 2)),
    ]


def test_type_2_gate_is_read_after_its_own_evaluate():
    timing = COLD.timing
    at = marks(GATE_TYPES["t2"], timing, 1)
    start = timing.cycle_start(1)
    half = timing.period / 2
    assert at.opens == pytest.approx(start + half)
    assert at.control_fall == pytest.approx(start + half + timing.short_slot)
    assert at.reader_end == pytest.approx(start + timing.period - timing.gap)
    assert at.reader_precharge is None


@pytest.mark.parametrize("kind", ["t1", "t2", "t3"])
def test_input_holds_its_bit_through_each_evaluate(kind):
    gate = GATE_TYPES[kind]
    timing = CORNER_POINTS[3].timing
    bits = (1, 0, 1)
    points = input_points(gate, timing, bits, H0, L1)

    def level(time):
        earlier = [volts for at, volts in points if at <= time]
        return earlier[-1]

    for cycle, bit in enumerate(bits):
        at = marks(gate, timing, cycle)
        for time in (at.opens, at.control_fall):
            assert level(time) == (L1 if bit else H0)


# Simulation

def test_evaluate_agrees_with_the_stack_estimate(tmp_path):
    point = Point(FAMILIES["inverter"], FAMILIES["inverter"].present)
    wiring = plain_wiring()
    built = cycle_deck(point, COLD, wiring, H0, L1)
    found = corner_figures(built, run_deck(built.deck, tmp_path), H0, L1)
    stack = sizing.stack_deck(point, COLD, wiring, H0, L1, found.evaluate_start)
    values = run_deck(stack, tmp_path)
    estimate = -values["charge"] / (found.evaluate_start - H0) * values["seconds_per_farad"]
    assert estimate == pytest.approx(found.evaluate, rel=0.15)
    check = judge_hand_check(point, COLD, H0, found.evaluate_start, found.evaluate, values["charge"],
                             values["seconds_per_farad"], values["middle_current"])
    assert check.result == "pass" and check.estimate == pytest.approx(estimate)


def test_node_that_cannot_hold_has_a_hold_of_zero_and_not_a_failed_run(tmp_path):
    sizes = Sizes(Device(0.8, 0.5), Device(0.6, 0.13), Device(0.3, 0.3))
    built = sizing.hold_deck(Point(FAMILIES["inverter"], sizes), plain_wiring(), H0, L1)
    values = run_deck(built.deck, tmp_path)
    assert values["start_0"] < L1 + values["step_0"]
    assert hold_figures(built, values, L1).time == 0.0


# Templates of the joint sweep

def test_hold_states_are_those_with_a_strip_cut_by_one_device():
    assert sizing.hold_states(GATE_TYPES["t2"]) == ("011", "101", "110")
    assert sizing.hold_states(GATE_TYPES["aoi22"]) == (
        "0001", "0010", "0100", "0101", "0110", "1000", "1001", "1010")
    assert sizing.leakiest_states(GATE_TYPES["aoi22"]) == ("0101", "0110", "1001", "1010")


def test_rotator_holds_its_selected_strip_cut_by_the_data_device():
    gate = GATE_TYPES["rotator"]
    (state,) = sizing.hold_states(gate)
    bits = dict(zip(gate.inputs, state))
    assert bits["X0"] == "0" and all(bits[f"X{number}"] == "1" for number in range(1, 8))
    assert all(bits[f"SN{bit}"] == "1" and bits[f"S{bit}"] == "0" for bit in range(3))
    assert not sizing.conducts(gate, state)
    assert sizing.single_cuts(gate, state) == 4


def test_rotator_strips_put_the_selects_next_to_the_control_device():
    text = subckt_text(GATE_TYPES["rotator"], FAMILIES["rotator"].present)
    assert "XSN2_0 n1 SN2 s0_1" in text and "XX0_0 s0_3 X0 P1" in text
    assert text.count(" sg13_lv_nmos ") == 8 * 4 + 2


def test_aoi22_template_has_two_strips_from_the_control_device():
    text = subckt_text(GATE_TYPES["aoi22"], FAMILIES["aoi22"].present)
    assert "XCTL Y P4 n1" in text
    assert "XA1_0 n1 A1 s0_1" in text and "XA2_0 s0_1 A2 P3" in text
    assert "XB1_1 n1 B1 s1_1" in text and "XB2_1 s1_1 B2 P3" in text


def test_short_slot_gates_get_no_credit_for_the_control_step():
    point = Point(FAMILIES["inverter"], FAMILIES["inverter"].present)
    assert "end\nlet credit = 0\n" not in cycle_deck(point, COLD, plain_wiring(), H0, L1).deck.text
    short = Point(FAMILIES["short_inverter"], FAMILIES["short_inverter"].present)
    text = cycle_deck(short, COLD, plain_wiring(), H0, L1).deck.text
    assert "end\nlet credit = 0\n" in text and "end\nlet credit_t2_load = 0\n" in text
    nand3 = cycle_deck(Point(FAMILIES["nand3"], NAND3), COLD, plain_wiring(), H0, L1).deck.text
    assert "if kick < 0\nlet credit = 0\nend\nlet credit = 0\n" in nand3


def test_static_inputs_are_driven_at_the_rails():
    point = Point(FAMILIES["aoi22"], FAMILIES["aoi22"].present)
    text = cycle_deck(point, COLD, plain_wiring(), H0, L1).deck.text
    assert "Va1_high a1_high 0 0\n" in text and f"Va2_high a2_high 0 {COLD.vdd:g}\n" in text
    hold = sizing.hold_deck(point, plain_wiring(), H0, L1, CORNER_POINTS[5]).deck.text
    assert "Va1_0110 a1_0110 0 0\n" in hold and f"Va2_0110 a2_0110 0 {CORNER_POINTS[5].vdd:g}\n" in hold
    assert f"Vb1_0110 b1_0110 0 {L1:g}\n" in hold and f"Vb2_0110 b2_0110 0 {H0:g}\n" in hold


def test_hold_receiver_phases_stay_low():
    point = Point(FAMILIES["nand3"], NAND3)
    text = sizing.hold_deck(point, plain_wiring(), H0, L1).deck.text
    assert "Xheld_011_receiver y_held_011 0 0 yr_held_011 vdd 0 fq_inv_t3" in text


# Rules of the joint sweep

NAND3 = FAMILIES["nand3"].present


def joint_result(family, held_high=0.56, held_low=0.0, settle=2e-9, precharge=0.5e-9, t4=1e-9, load=0.3e-9,
                 hold_tt=300e-9, hold_ss=300e-9, sizes=None, cold=None):
    point = Point(FAMILIES[family], sizes or FAMILIES[family].present)
    corners = {}
    for corner in CORNER_POINTS:
        values = dict(held_high=held_high, held_low=held_low, settle=settle, precharge=precharge,
                      companions={"t4": t4, "t2_load": load})
        if corner is COLD and cold:
            values.update(cold)
        corners[corner.name] = figures(**values)
    holds = {CORNER_POINTS[5].name: Hold(hold_tt, "0", 0.03), CORNER_POINTS[2].name: Hold(hold_ss, "0", 0.02)}
    return Result(point, None, corners, min(holds.values(), key=sizing.hold_key), [], holds)


def own_misses(result):
    return [slack.rule for slack in sizing.own_slacks(result, H0, L1) if slack.value < 0]


def test_joint_point_at_every_limit_passes():
    assert own_misses(joint_result("inverter", held_high=L1 + MARGIN, held_low=H0 - MARGIN,
                                   hold_tt=HOLD_ROW, hold_ss=HOLD_ROW)) == []


@pytest.mark.parametrize("corner, rule", [(5, "inverter hold at tt_125"), (2, "inverter hold at ss_125")])
def test_hold_just_under_the_row_fails_at_each_hold_corner(corner, rule):
    holds = {"hold_tt": 400e-9, "hold_ss": 400e-9}
    holds["hold_tt" if corner == 5 else "hold_ss"] = HOLD_ROW - 1e-9
    assert own_misses(joint_result("inverter", **holds)) == [rule]


def test_held_high_just_under_the_lowest_1_margin_fails():
    result = joint_result("inverter", cold={"held_high": L1 + MARGIN - 0.001})
    assert own_misses(result) == ["inverter held high at ss_m40"]


def test_held_low_just_over_the_highest_0_margin_fails_for_a_long_slot_gate_only():
    assert own_misses(joint_result("inverter", cold={"held_low": H0 - MARGIN + 0.001})) == [
        "inverter held low at ss_m40"]
    assert own_misses(joint_result("nand3", sizes=NAND3, cold={"held_low": H0 - MARGIN + 0.001})) == []


def test_hold_beyond_its_window_passes_and_a_failed_run_fails():
    assert own_misses(joint_result("inverter", hold_tt=None)) == []
    broken = joint_result("inverter")
    broken.failures.append("deck: broken")
    assert own_misses(broken) == ["inverter run failed"]


def register_set(half_ns, corner, which):
    # The first half is gap41 + max(type 4 settle, precharge) + settle at every corner
    gaps = sizing.GAPS[corner.corner]
    inverter = joint_result("inverter", settle=1e-9, precharge=0.5e-9)
    short = joint_result("short_inverter", settle=1e-9, load=0.3e-9, precharge=None)
    aoi22 = joint_result("aoi22", settle=1e-9, precharge=0.5e-9)
    if which == "first":
        inverter.corners[corner.name].settle = half_ns * 1e-9 - gaps["gap41"] - 1e-9
    else:
        aoi22.corners[corner.name].settle = half_ns * 1e-9 - gaps["gap23"] - 0.5e-9
    return sizing.Choice(H0, L1, inverter, aoi22, short=short)


@pytest.mark.parametrize("which", ["first", "second"])
@pytest.mark.parametrize("corner", [COLD, CORNER_POINTS[3]])
def test_half_cycle_just_past_the_rated_clock_fails(which, corner):
    half = 500 / corner.mhz
    fits = sizing.register_slacks(register_set(half, corner, which))
    past = sizing.register_slacks(register_set(half + 0.001, corner, which))
    assert all(slack.value >= 0 for slack in fits)
    assert [slack.rule for slack in past if slack.value < 0] == [f"fq_reg4 half cycle at {corner.name}"]


def test_settle_beyond_its_window_fails_the_half_cycle():
    choice = register_set(4, COLD, "first")
    choice.short.corners[COLD.name].settle = None
    slack = sizing.register_slacks(choice)[0]
    assert slack.value == -math.inf and slack.shown == "failed"


def test_short_slots_are_the_longest_work_of_each_slot():
    choice = sizing.Choice(
        H0, L1,
        joint_result("inverter", precharge=0.7e-9, settle=2e-9),
        joint_result("aoi22", precharge=0.9e-9, settle=3e-9),
        joint_result("nand3", sizes=NAND3, settle=4e-9, precharge=None),
        joint_result("rotator", precharge=1.5e-9, settle=2.5e-9),
        joint_result("short_inverter", settle=1.2e-9, load=0.2e-9, precharge=None),
    )
    register = sizing.register_halves(choice, COLD)
    assert (register.w1, register.w3) == (1.2e-9, 0.9e-9)
    block = sizing.block_halves(choice, COLD)
    assert (block.w1, block.w3) == (1.5e-9, 4e-9)
    assert block.first == pytest.approx(sizing.GAPS["ss"]["gap41"] + 1.5e-9 + 2.5e-9)
    assert block.second == pytest.approx(sizing.GAPS["ss"]["gap23"] + 4e-9 + 3e-9)
    assert block.mhz == pytest.approx(0.5e-6 / block.second / 1e6 * 1e6)


def level_run(inverters, aoi22s=None, nand3s=None, rotators=None):
    run = Run(H0, L1, plain_wiring())
    run.results = [
        *inverters,
        joint_result("short_inverter", precharge=None),
        *(aoi22s or [joint_result("aoi22")]),
        *(nand3s or [joint_result("nand3", sizes=sizing.grid_points(FAMILIES["nand3"])[0].sizes)]),
        *(rotators or [joint_result("rotator")]),
    ]
    return run


@pytest.mark.parametrize("reverse", [False, True])
def test_best_joint_point_in_either_order(reverse):
    grid = [point.sizes for point in sizing.grid_points(FAMILIES["inverter"])]
    weak = joint_result("inverter", hold_tt=150e-9, sizes=grid[0])
    strong = joint_result("inverter", hold_tt=250e-9, sizes=grid[1])
    pair = [strong, weak][::-1] if reverse else [strong, weak]
    choice = sizing.choose(level_run(pair))
    assert choice.inverter is strong and choice.met


@pytest.mark.parametrize("reverse", [False, True])
def test_faster_nand3_wins_once_both_meet_their_rules(reverse):
    grid = [point.sizes for point in sizing.grid_points(FAMILIES["nand3"])]
    slow = joint_result("nand3", sizes=grid[0], settle=6e-9, precharge=None)
    fast = joint_result("nand3", sizes=grid[1], settle=3e-9, precharge=None)
    pair = [fast, slow][::-1] if reverse else [fast, slow]
    choice = sizing.choose(level_run([joint_result("inverter")], nand3s=pair))
    assert choice.nand3 is fast


@pytest.mark.parametrize("reverse", [False, True])
def test_best_level_pair_in_either_order(reverse):
    better = sizing.Choice(0.06, 0.47, slacks=[sizing.Slack("a", 0.2, "")], ratio=0.8)
    worse = sizing.Choice(0.08, 0.45, slacks=[sizing.Slack("b", -0.1, "")], ratio=0.9)
    pair = [better, worse][::-1] if reverse else [better, worse]
    assert sizing.best_choice(pair) is better


@pytest.mark.parametrize("reverse", [False, True])
def test_stage_candidates_follow_the_front_in_either_order(reverse):
    grid = [point.sizes for point in sizing.grid_points(FAMILIES["inverter"])]
    holds = joint_result("inverter", hold_tt=300e-9, settle=3e-9, sizes=grid[0])
    fast = joint_result("inverter", hold_tt=150e-9, settle=1e-9, sizes=grid[1])
    beaten = joint_result("inverter", hold_tt=140e-9, settle=3.5e-9, sizes=grid[2])
    results = [holds, fast, beaten][::-1] if reverse else [holds, fast, beaten]
    run = level_run(results)
    assert sizing.candidates(run, "inverter", 3) == [holds, fast]
    assert sizing.candidates(run, "inverter", 1) == [holds]


def test_slots_file_gives_every_corner_and_refuses_a_missing_settle():
    choice = sizing.Choice(H0, L1, joint_result("inverter"), joint_result("aoi22"),
                           joint_result("nand3", sizes=NAND3, precharge=None, settle=4e-9), joint_result("rotator"),
                           joint_result("short_inverter", settle=1e-9, load=0.5e-9, precharge=None))
    text = sizing.slots_text(choice, "python -m flank_quad.sizing")
    table = __import__("tomllib").loads(text)
    assert sorted(table) == sorted(corner.name for corner in CORNER_POINTS)
    assert table["ss_m40"] == {
        "w1_ns": 1.0, "w3_ns": 4.0, "w3_register_ns": 0.5, "nand3_mhz": 50.0, "evaluate_ns": 2.0
    }
    assert table["tt_m40"]["nand3_mhz"] == pytest.approx(math.floor(0.5e-6 / (0.225e-9 + 4e-9 + 2e-9) * 10) / 10)
    choice.nand3.corners[COLD.name].settle = None
    with pytest.raises(SizingError, match="no short slot at ss_m40"):
        sizing.slots_text(choice, "python -m flank_quad.sizing")


def test_slots_file_gives_the_inverter_settle_as_the_evaluate():
    choice = sizing.Choice(H0, L1, joint_result("inverter", settle=2.5e-9, cold={"settle": 4.25e-9}),
                           joint_result("aoi22", settle=3e-9), joint_result("nand3", sizes=NAND3, precharge=None),
                           joint_result("rotator", settle=3.5e-9),
                           joint_result("short_inverter", settle=1e-9, load=0.5e-9, precharge=None))
    table = __import__("tomllib").loads(sizing.slots_text(choice, "python -m flank_quad.sizing"))
    assert table["ss_m40"]["evaluate_ns"] == 4.25
    assert table["tt_25"]["evaluate_ns"] == 2.5


@pytest.mark.parametrize("text", ["0.06", "0.5:0.4", "a:b"])
def test_garbled_levels_argument_fails(text):
    with pytest.raises(Exception):
        sizing.level_argument(text)


def test_runs_are_judged_again_only_where_the_same_deck_ran(tmp_path):
    point = Point(FAMILIES["inverter"], FAMILIES["inverter"].present)
    deck = cycle_deck(point, COLD, plain_wiring(), H0, L1).deck
    folder = tmp_path / deck.name
    folder.mkdir()
    (folder / "deck.spice").write_text(deck.text)
    (folder / "ngspice.log").write_text((CASES / "cycle_ss_m40.txt").read_text())
    (outcome,) = sizing.read_runs([deck], tmp_path)
    assert outcome.ok and outcome.figures["held_high"] == pytest.approx(0.5543132)
    (folder / "deck.spice").write_text(deck.text.replace(".temp -40", ".temp 25"))
    assert "no finished run" in sizing.read_runs([deck], tmp_path)[0].error
    (folder / "deck.spice").write_text(deck.text)
    (folder / "ngspice.log").write_text((CASES / "truncated_ss_m40.txt").read_text())
    assert "missing from the ngspice output" in sizing.read_runs([deck], tmp_path)[0].error


def test_type_4_gate_precharges_in_the_cycle_before_its_evaluate():
    timing = COLD.timing
    at = marks(GATE_TYPES["t4"], timing, 1)
    assert at.opens == pytest.approx(timing.cycle_start(1))
    assert at.precharge_end == pytest.approx(timing.cycle_start(0) + timing.period - timing.gap)


@pytest.mark.parametrize("family", ["short_inverter", "nand3"])
def test_hold_turns_a_bottom_control_device_on_after_the_precharge(family):
    point = Point(FAMILIES[family], FAMILIES[family].present)
    built = sizing.hold_deck(point, plain_wiring(), H0, L1)
    gate = point.gate
    timing = sizing.HOT.timing
    rise = min(rise for rise, _ in sizing.windows(timing, gate.control, range(2)) if rise >= built.precharge_end)
    assert rise > built.precharge_end
    assert f"Bcontrol_held control_held 0 v=pwl(time, 0.000000e+00, 0, {rise - timing.edge / 2:.6e}, 0" in built.deck.text


@pytest.mark.parametrize("reverse", [False, True])
def test_a_shared_binding_rule_passes_the_choice_to_the_next_worst(reverse):
    shared = sizing.Slack("aoi22 hold", -0.5, "")
    first = sizing.Choice(0.06, 0.47, slacks=[shared, sizing.Slack("inverter hold", -0.4, "")])
    second = sizing.Choice(0.07, 0.47, slacks=[shared, sizing.Slack("inverter hold", -0.1, "")])
    pair = [first, second][::-1] if reverse else [first, second]
    assert sizing.best_choice(pair) is second
