from pathlib import Path

import pytest

from flank_quad import swing
from flank_quad.ngspice import Outcome, run_deck
from flank_quad.swing import (
    CORNERS,
    GATES,
    NetlistError,
    Read,
    Timing,
    capacitances,
    chain_reads,
    is_wrong,
    judge_chain,
    load_netlist,
    random_bits,
    source_points,
)

CELLS = Path(__file__).resolve().parents[1] / "cells"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "fq.toml"
H0 = 0.12
L1 = 0.45

EXTRACTED_T1 = """* extracted
.SUBCKT fq_inv_t1 A P1 P2
+ Y VDD VSS
X0 P1 P1 x1_n VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
X1 Y P2 n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
X2 n1 A P1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
R0 x1_n Y 12.5
C0 Y VSS 0.21f
C1 x1_n P2 0.03f
.ENDS fq_inv_t1
.end
"""


def judge(pairs):
    reads = [Read(f"y{index}", 0, expected, 0.0) for index, (expected, _) in enumerate(pairs)]
    figures = {read.figure: volts for read, (_, volts) in zip(reads, pairs)}
    return judge_chain(reads, figures, H0, L1)


# Levels

def test_high_just_below_the_lowest_1_is_wrong():
    assert is_wrong(1, L1 - 0.001, H0, L1)
    assert not is_wrong(1, L1 + 0.001, H0, L1)


def test_low_just_above_the_highest_0_is_wrong():
    assert is_wrong(0, H0 + 0.001, H0, L1)
    assert not is_wrong(0, H0 - 0.001, H0, L1)


def test_reads_at_the_levels_are_right():
    assert not is_wrong(1, L1, H0, L1)
    assert not is_wrong(0, H0, H0, L1)


def test_errors_are_counted_across_the_thresholds():
    result = judge([(1, L1 - 0.001), (1, L1 + 0.001), (0, H0 + 0.001), (0, H0 - 0.001)])
    assert result.errors == 2


@pytest.mark.parametrize("order", [(0.60, 0.50), (0.50, 0.60)])
def test_lowest_high_is_picked_in_either_order(order):
    result = judge([(1, order[0]), (1, order[1]), (0, 0.0)])
    assert result.lowest_high == 0.50


@pytest.mark.parametrize("order", [(-0.05, 0.02), (0.02, -0.05)])
def test_highest_low_is_picked_in_either_order(order):
    result = judge([(1, 0.6), (0, order[0]), (0, order[1])])
    assert result.highest_low == 0.02


def test_margin_is_the_smaller_of_high_and_low():
    high_limited = judge([(1, 0.47), (0, 0.0)])
    low_limited = judge([(1, 0.70), (0, 0.09)])
    assert high_limited.margin == pytest.approx(0.02)
    assert low_limited.margin == pytest.approx(0.03)


def test_margin_is_negative_past_a_level():
    assert judge([(1, 0.40), (0, 0.0)]).margin == pytest.approx(-0.05)


def test_chain_without_both_values_is_not_judged():
    with pytest.raises(ValueError):
        judge([(1, 0.6), (1, 0.7)])


# Capacitance

def test_capacitance_from_the_delivered_charge():
    swing_volts = L1 - H0
    figures = {"qdriver_t1": -1e-15 * swing_volts, "qreceiver_t1": -2e-15 * swing_volts}
    figures.update({"qdriver_t3": -1e-15 * swing_volts, "qreceiver_t3": -2e-15 * swing_volts})
    wire, driver, receiver, total = capacitances(figures, H0, L1, 1e-15)["t1"]
    assert (driver, receiver, total) == pytest.approx((1e-15, 2e-15, 4e-15))


def test_capacitance_with_the_wrong_sign_fails():
    figures = {"qdriver_t1": 1e-16, "qreceiver_t1": -1e-16, "qdriver_t3": -1e-16, "qreceiver_t3": -1e-16}
    with pytest.raises(ValueError, match="not positive"):
        capacitances(figures, H0, L1, 1e-15)


# Timing and stimulus

def test_phases_are_nested_with_gaps():
    timing = Timing(10e-9)
    edges = timing.phase_edges()
    assert edges["P1"][0] >= edges["P2"][0] and edges["P1"][1] < edges["P2"][1]
    assert edges["P3"][0] >= edges["P4"][0] and edges["P3"][1] < edges["P4"][1]
    assert min(edges["P3"][0], edges["P4"][0]) - edges["P2"][1] == pytest.approx(swing.GAP)
    assert timing.period - edges["P4"][1] == pytest.approx(swing.GAP)
    assert edges["P1"][1] - edges["P1"][0] == pytest.approx(swing.SHORT_SLOT)


def test_period_without_a_long_slot_is_refused():
    shortest = 2 * (swing.GAP + swing.SHORT_SLOT + swing.EDGE)
    Timing(shortest + 2e-12)
    with pytest.raises(ValueError, match="no long slot"):
        Timing(shortest - 2e-12)


def test_bits_are_fixed_and_hold_both_values():
    bits = random_bits()
    assert len(bits) >= 16 and set(bits) == {0, 1}
    assert bits == random_bits()


def test_sequence_with_one_value_is_refused():
    with pytest.raises(ValueError, match="both values"):
        random_bits(count=1)


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_source_sits_at_its_level_while_the_first_gate_evaluates():
    timing = Timing(20e-9)
    bits = [1, 0, 0, 1, 1, 0]
    points = source_points(timing, bits, H0, L1)
    half = timing.period / 2
    for cycle, bit in enumerate(bits):
        begin = timing.cycle_start(cycle)
        for time in (begin + half, begin + timing.period - timing.gap):
            assert level_at(points, time) == pytest.approx(L1 if bit else H0)


def test_source_moves_only_in_t1_and_t2():
    timing = Timing(20e-9)
    points = source_points(timing, [0, 1, 0, 0, 1], H0, L1)
    for time, _ in points[1:]:
        offset = (time - timing.start) % timing.period
        assert offset <= timing.period / 2 - timing.gap


def test_reads_follow_the_bit_through_the_chain():
    timing = Timing(10e-9)
    reads = chain_reads(timing, [1, 0])
    first = {read.node: read for read in reads if read.bit == 0}
    assert [first[node].expected for node in ("y1", "y2", "y3", "y4")] == [0, 1, 0, 1]
    end_of_t2 = timing.cycle_start(1) + timing.period / 2 - timing.gap
    assert first["y1"].time == pytest.approx(end_of_t2)
    assert first["y2"].time == pytest.approx(timing.cycle_start(2) - timing.gap)


# Netlists

def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(NetlistError, match="netlist of fq_inv_t1 not found"):
        load_netlist(tmp_path, GATES["t1"])


def test_wrong_port_order_fails(tmp_path):
    (tmp_path / "fq_inv_t1.spice").write_text(".subckt fq_inv_t1 A P2 P1 Y VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match="expected A P1 P2 Y VDD VSS"):
        load_netlist(tmp_path, GATES["t1"])


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "fq_inv_t1.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt fq_inv_t1"):
        load_netlist(tmp_path, GATES["t1"])


def test_extracted_netlist_is_read_and_loses_its_end(tmp_path):
    (tmp_path / "fq_inv_t1.spice").write_text(EXTRACTED_T1)
    text = load_netlist(tmp_path, GATES["t1"])
    assert "R0 x1_n Y 12.5" in text
    assert ".end\n" not in text + "\n" and ".ENDS fq_inv_t1" in text


def test_schematic_folders_are_found():
    for gate in GATES.values():
        assert f".subckt {gate.cell}" in load_netlist(CELLS, gate)


def test_main_reports_a_missing_netlist(tmp_path, capsys):
    code = swing.main(["--netlist-dir", str(tmp_path), "--out", str(tmp_path / "out.md"), "--config", str(CONFIG)])
    assert code == 2
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_failed_runs_are_reported_as_failed(tmp_path, monkeypatch):
    def failing(decks, workdir, workers):
        return [Outcome(deck.name, Path(workdir) / deck.name, error=f"{deck.name}: broken") for deck in decks]

    monkeypatch.setattr(swing, "run_decks", failing)
    out = tmp_path / "out.md"
    code = swing.main(["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path), "--config", str(CONFIG)])
    text = out.read_text()
    assert code == 1
    chain_rows = [line for line in text.splitlines() if line.startswith(("| tt | 1.2 | -40", "| ss |"))]
    assert chain_rows and all(line.endswith("| failed | failed | failed | failed |") for line in chain_rows)
    assert "chain_ss_m40: broken" in text and "not run, its chain run failed" in text


# Simulation

def test_precharge_on_schematic_and_extracted_netlists(tmp_path):
    netlists = swing.load_netlists(CELLS)
    corner = CORNERS["tt"]
    schematic = run_deck(swing.precharge_deck(GATES["t1"], corner, netlists, H0, 1e-15), tmp_path)

    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "fq_inv_t1.spice").write_text(EXTRACTED_T1)
    netlists["t1"] = load_netlist(tmp_path / "extracted", GATES["t1"])
    extracted = run_deck(swing.precharge_deck(GATES["t1"], corner, netlists, H0, 1e-15), tmp_path / "runs")

    assert 0.6 < schematic["vpre"] < 0.85
    assert extracted["vpre"] == pytest.approx(schematic["vpre"], abs=0.03)
