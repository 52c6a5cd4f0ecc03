import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from flank_quad import phases
from flank_quad.ngspice import Outcome
from flank_quad.waves import WaveError, read_wave
from flank_quad.levels import stated_swing
from flank_quad.phases import (
    CORNERS,
    FEEDBACK_NODES,
    FEEDBACK_REST,
    SEQUENCE,
    SOURCE_NODES,
    SOURCE_REST,
    STARTUP_NODES,
    Edges,
    NetlistError,
    PhasesError,
    Point,
    Results,
    Works,
    budget_failures,
    check_clocks,
    check_startup_nodes,
    clocks_text,
    cycle_figures,
    gap,
    halves,
    highest_mhz,
    load_netlists,
    longest_w3,
    next_mhz,
    read_clocks,
    read_gap_limits,
    read_works,
    settled_after,
    signoff_deck,
    slowest_points,
    startup_run,
    startup_states,
    states_between,
    steady_run,
    whole_mhz,
)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "phases"
CONFIG = ROOT / "signoff" / "fq.toml"
LOWEST_1 = stated_swing(CONFIG)[1]
VDD = 1.2
EDGE = 20e-12
STEP = 2e-12
STOP = 13e-9
ANCHOR = 1.0e-9
NS = 1e-9

# A nominal cycle between 50 % points, in ns, with CLK rising at 1.0 ns.
# A pulse without a rise is high from the start.
NOMINAL = {
    "CLK": [(1.0, 6.0), (11.0, 16.0)],
    "SS1": [(1.05, 6.05), (11.05, 16.05)],
    "SS2": [(2.55, 7.45), (12.55, 17.45)],
    "P1": [(1.65, 2.75), (11.65, 12.75)],
    "P2": [(1.45, 6.25), (11.45, 16.25)],
    "P3": [(6.65, 7.65)],
    "P4": [(None, 1.25), (6.45, 11.25)],
}


def level(pulses, time):
    value = 0.0
    for rise, fall in pulses:
        up = 1.0 if rise is None else min(max((time - rise * NS) / EDGE + 0.5, 0.0), 1.0)
        down = min(max((time - fall * NS) / EDGE + 0.5, 0.0), 1.0)
        value = max(value, min(up, 1.0 - down))
    return VDD * value


def synthetic(changes=None, stop=STOP):
    signals = dict(NOMINAL, **(changes or {}))
    count = round(stop / STEP) + 1
    times = [index * STEP for index in range(count)]
    wave = {"time": times}
    for signal, pulses in signals.items():
        wave[f"v({signal.lower()})"] = [level(pulses, time) for time in times]
    return wave


def edges_of(changes=None, stop=STOP):
    return Edges(synthetic(changes, stop), VDD / 2)


# Gaps and slots

def test_nominal_cycle():
    figures = cycle_figures(edges_of(), ANCHOR)
    expected = {
        "gap41_ps": 200,
        "gap23_ps": 200,
        "t1_ps": 1100,
        "t2_ps": 3500,
        "t3_ps": 1000,
        "t4_ps": 3600,
        "w1_ps": 1500,
        "w3_ps": 1400,
    }
    assert set(figures) == set(phases.FIGURES)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("picoseconds", [-1, 1, 9, 11])
def test_gap41_keeps_its_sign_near_the_limit(picoseconds):
    rise = 1.25 + picoseconds * 1e-3
    edges = edges_of({"P2": [(rise, 6.25), (11.45, 16.25)], "P1": [(rise + 0.2, 2.75), (11.65, 12.75)]})
    assert gap(edges, "P4", ("P1", "P2"), ANCHOR) * 1e12 == pytest.approx(picoseconds, abs=0.01)


def test_gap23_of_minus_one_ps_is_an_overlap():
    edges = edges_of({"P4": [(None, 1.25), (6.249, 11.25)]})
    assert gap(edges, "P2", ("P3", "P4"), ANCHOR) * 1e12 == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("rises, expected", [
    ({"P4": 6.45, "P3": 6.65}, 200),
    ({"P4": 6.55, "P3": 6.40}, 150),
], ids=["p4_first", "p3_first"])
def test_gap23_takes_the_first_of_p3_and_p4(rises, expected):
    edges = edges_of({"P4": [(None, 1.25), (rises["P4"], 11.25)], "P3": [(rises["P3"], 7.65)]})
    assert gap(edges, "P2", ("P3", "P4"), ANCHOR) * 1e12 == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("rises, expected", [
    ({"P2": 1.45, "P1": 1.65}, 200),
    ({"P2": 1.45, "P1": 1.30}, 50),
], ids=["p2_first", "p1_first"])
def test_gap41_takes_the_first_of_p1_and_p2(rises, expected):
    edges = edges_of({"P2": [(rises["P2"], 6.25), (11.45, 16.25)], "P1": [(rises["P1"], 2.75), (11.65, 12.75)]})
    assert gap(edges, "P4", ("P1", "P2"), ANCHOR) * 1e12 == pytest.approx(expected, abs=0.01)


def test_p3_rising_inside_p2_is_an_overlap_even_with_p4_late():
    edges = edges_of({"P3": [(6.249, 7.65)]})
    assert gap(edges, "P2", ("P3", "P4"), ANCHOR) * 1e12 == pytest.approx(-1, abs=0.01)


def test_p1_rising_before_p2_starts_t1_with_p2():
    figures = cycle_figures(edges_of({"P1": [(1.40, 2.75), (11.65, 12.75)]}), ANCHOR)
    assert figures["t1_ps"] == pytest.approx(1300, abs=0.01)


def test_phase_that_never_rises_fails():
    with pytest.raises(PhasesError, match="P3 has no rising edge"):
        cycle_figures(edges_of({"P3": []}), ANCHOR)


@pytest.mark.parametrize("column", ["ss1", "ss2", "p1", "p2", "p3", "p4"])
def test_missing_column_of_a_replica_figure_fails(column):
    # w1 and w3 need SS1 and SS2, t1 needs P1 and P2 and t3 P3 and P4
    wave = synthetic()
    del wave[f"v({column})"]
    with pytest.raises(PhasesError, match=f"no column v\\({column}\\)"):
        cycle_figures(Edges(wave, VDD / 2), ANCHOR)


def test_ss2_rising_after_ss1_falls_fails_w1():
    edges = edges_of({"SS2": [(6.10, 7.45), (12.55, 17.45)]})
    with pytest.raises(PhasesError, match="w1 does not fit in CLK high"):
        cycle_figures(edges, ANCHOR)


def test_ss2_falling_after_ss1_rises_again_fails_w3():
    edges = edges_of({"SS2": [(2.55, 11.10), (12.55, 17.45)]})
    with pytest.raises(PhasesError, match="w3 does not fit in CLK low"):
        cycle_figures(edges, ANCHOR)


def test_ss2_that_never_falls_fails():
    edges = edges_of({"SS2": [(2.55, 20.0)]})
    with pytest.raises(PhasesError, match="SS2 has no falling edge"):
        cycle_figures(edges, ANCHOR)


# Start-up

def test_nominal_cycle_passes_the_sequence():
    assert states_between(edges_of(), 1.0 * NS, 11.0 * NS) == SEQUENCE


def test_wrong_last_cycle_never_settles():
    edges = edges_of({"P2": [(1.2, 6.25), (11.45, 16.25)]})
    assert settled_after(edges, [1.0 * NS, 11.0 * NS]) is None


def test_wrong_cycle_then_right_cycle():
    # Cycle 1 (1 to 11 ns) has P2 rising while P4 is still high, and cycle 2
    # (11 to 21 ns) is nominal
    changes = {
        "P4": [(None, 1.25), (6.45, 11.25), (16.45, 21.25)],
        "P2": [(1.20, 6.25), (11.45, 16.25)],
        "P3": [(6.65, 7.65), (16.65, 17.65)],
    }
    edges = edges_of(changes, stop=22e-9)
    assert settled_after(edges, [1.0 * NS, 11.0 * NS, 21.0 * NS]) == 1


def test_every_cycle_right_settles_after_cycle_0():
    assert settled_after(edges_of(), [1.0 * NS, 11.0 * NS]) == 0


def test_p3_outside_p4_breaks_the_sequence():
    edges = edges_of({"P3": [(6.65, 11.5)]})
    assert states_between(edges, 1.0 * NS, 11.0 * NS) != SEQUENCE


def test_startup_covers_each_cell_in_every_state_beside_the_others_rest():
    states = [tuple(bit for _, bit in state) for state in startup_states()]
    assert all(tuple(node for node, _ in state) == STARTUP_NODES for state in startup_states())
    assert len(states) == len(set(states)) == 64 + 16 - 1
    feedback = {state[:6] for state in states if state[6:] == SOURCE_REST}
    source = {state[6:] for state in states if state[:6] == FEEDBACK_REST}
    assert len(feedback) == 2 ** len(FEEDBACK_NODES)
    assert len(source) == 2 ** len(SOURCE_NODES)


def test_startup_deck_sets_the_state_and_no_nodeset_on_it():
    netlists = load_netlists(CELLS)
    state = tuple((node, 1) for node in STARTUP_NODES)
    run = startup_run(CORNERS["tt"], 25, netlists, LOWEST_1, state, True)
    text = run.deck.text
    for node in STARTUP_NODES:
        assert f".ic v({node})=1.2" in text
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(p2)" not in nodeset and "v(p4)" not in nodeset and "xsource" not in nodeset
    assert "pulse(1.2 0 " in text
    assert run.deck.name == "startup_tt_25_high_111111_1111"


def test_startup_nodes_must_be_in_the_netlists():
    netlists = load_netlists(CELLS)
    check_startup_nodes(netlists)
    broken = dict(netlists, fq_ss=netlists["fq_ss"].replace("slot_high", "latch_high"))
    with pytest.raises(NetlistError, match="net slot_high of fq_ss"):
        check_startup_nodes(broken)


def test_startup_nodes_are_found_beside_resistors_of_an_extraction():
    netlists = load_netlists(CELLS)
    text = "\n".join([
        ".subckt fq_ss CLK REF SS1 SS2 VDD VSS",
        "X0 first_done__1 first_node VSS VSS sg13_lv_nmos w=0.96u l=0.13u",
        "R0 slot_low slot_low__2 12.5",
        "C0 slot_high VSS 0.2f",
        "R1 third_node__1 third_node 3.0",
        ".ends",
    ])
    check_startup_nodes(dict(netlists, fq_ss=text))


def test_steady_deck_loads_each_phase_and_holds_ref_at_the_lowest_1():
    run = steady_run(CORNERS["ss"], -40, load_netlists(CELLS), LOWEST_1)
    text = run.deck.text
    assert ".temp -40" in text and "mos_ss" in text
    for phase in ("p1", "p2", "p3", "p4"):
        assert f"C{phase} {phase} 0 4.000000e-14" in text
    assert "pulse(0 1.08 " in text and "1.000000e-07)" in text
    assert f"Vref ref 0 {LOWEST_1:g}" in text
    assert "Xsource clk ref ss1 ss2 vdd 0 fq_ss" in text
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(xsource.slot_low)=1.08 v(xsource.slot_high)=0" in nodeset
    assert "v(xsource.first_node)=1.08 v(xsource.third_node)=1.08" in nodeset


# Waveform files

def test_whole_lines_of_a_real_waveform_are_read(tmp_path):
    lines = (CASES / "truncated_wave.txt").read_text().splitlines(keepends=True)[:40]
    path = tmp_path / "wave.txt"
    path.write_text("".join(lines))
    wave = read_wave(path)
    assert list(wave) == ["time", "v(clk)", "v(ss1)", "v(ss2)", "v(p1)", "v(p2)", "v(p3)", "v(p4)"]
    assert len(wave["time"]) == 39


def test_garbled_waveform_fails():
    with pytest.raises(WaveError, match="41: unreadable value"):
        read_wave(CASES / "garbled_wave.txt")


def test_waveform_cut_inside_a_line_fails():
    with pytest.raises(WaveError, match="41: 3 values where 8 are named"):
        read_wave(CASES / "truncated_wave.txt")


def test_waveform_cut_at_a_line_end_fails(tmp_path):
    lines = (CASES / "truncated_wave.txt").read_text().splitlines(keepends=True)[:40]
    path = tmp_path / "wave.txt"
    path.write_text("".join(lines))
    with pytest.raises(WaveError, match="before the stop time"):
        read_wave(path, stop=60e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveError, match="waveform missing"):
        read_wave(tmp_path / "wave.txt")


# Netlists and the command

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="netlist of fq_ss not found"):
        load_netlists(tmp_path)


def test_wrong_ports_fail(tmp_path):
    shutil.copy(CELLS / "fq_ss" / "fq_ss.spice", tmp_path)
    (tmp_path / "fq_cs_x1.spice").write_text(".subckt fq_cs_x1 SS1 SS2 P2 P1 P3 P4 VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match="expected SS1 SS2 P1 P2 P3 P4 VDD VSS"):
        load_netlists(tmp_path)


def test_schematic_and_flat_folders_are_read(tmp_path):
    netlists = load_netlists(CELLS)
    assert ".subckt fq_ss CLK REF SS1 SS2 VDD VSS" in netlists["fq_ss"]
    for cell in ("fq_ss", "fq_cs_x1"):
        (tmp_path / f"{cell}.spice").write_text((CELLS / cell / f"{cell}.spice").read_text() + ".end\n")
    flat = load_netlists(tmp_path)
    assert not any(line.strip() == ".end" for text in flat.values() for line in text.splitlines())


def test_main_reports_a_missing_netlist(tmp_path, capsys):
    code = phases.main(["--netlist-dir", str(tmp_path), "--out", str(tmp_path / "out.md")])
    assert code == 2
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def fake_runs(wave_source):
    def run(decks, workdir, workers):
        outcomes = []
        for deck in decks:
            folder = Path(workdir) / deck.name
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(wave_source, folder / "wave.txt")
            outcomes.append(Outcome(deck.name, folder, figures={}))
        return outcomes
    return run


def test_main_fails_on_a_garbled_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(phases, "run_decks", fake_runs(CASES / "garbled_wave.txt"))
    out = tmp_path / "out.md"
    code = phases.main(["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path), "--case", "steady"])
    assert code == 1
    assert "unreadable value" in capsys.readouterr().err
    rows = [line for line in out.read_text().splitlines() if line.startswith(("| tt |", "| ss |"))]
    assert len(rows) == 12 and all("| failed |" in row for row in rows)


def test_main_fails_on_a_run_that_failed(tmp_path, monkeypatch):
    def failing(decks, workdir, workers):
        return [Outcome(deck.name, Path(workdir) / deck.name, error=f"{deck.name}: broken") for deck in decks]

    monkeypatch.setattr(phases, "run_decks", failing)
    out = tmp_path / "out.md"
    code = phases.main(["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path)])
    text = out.read_text()
    assert code == 1
    assert "slow_ss_m40: broken" in text and "startup_tt_25_high_111111_1010: broken" in text
    assert "| 111111_1010 | failed | failed |" in text


# Budgets and the block clock

FIGURES = {"gap41_ps": 200.0, "gap23_ps": 200.0, "t1_ps": 1100.0, "t2_ps": 3500.0, "t3_ps": 1000.0,
           "t4_ps": 3600.0, "w1_ps": 1500.0, "w3_ps": 1400.0}
GAP_LIMITS = {"gap23_ps": 10.0, "gap41_ps": 10.0}


def works(t1=1.1e-9, t3=1.0e-9, evaluate=3.5e-9):
    return Works(t1, t3, evaluate)


def test_budgets_exactly_met_pass():
    assert budget_failures(FIGURES, works(), GAP_LIMITS) == []


def test_t3_one_ps_short_of_its_work_fails():
    assert budget_failures(FIGURES, works(t3=1.001e-9), GAP_LIMITS) == [
        "t3 of 1000.0 ps is short of the t3 work, 1001.0 ps"
    ]


@pytest.mark.parametrize("name, covers", [
    ("t1_ps", "the t1 work"),
    ("t2_ps", "the slowest type 1 evaluate"),
    ("t4_ps", "the slowest type 3 evaluate"),
])
def test_each_other_slot_one_ps_short_fails(name, covers):
    figures = dict(FIGURES, t2_ps=3500.0, t4_ps=3500.0)
    figures[name] -= 1.0
    failures = budget_failures(figures, works(), GAP_LIMITS)
    assert len(failures) == 1 and failures[0].startswith(name.removesuffix("_ps")) and covers in failures[0]


@pytest.mark.parametrize("name", ["gap23_ps", "gap41_ps"])
def test_gap_just_under_its_row_fails(name):
    assert budget_failures(dict(FIGURES, **{name: 10.0}), works(), GAP_LIMITS) == []
    failures = budget_failures(dict(FIGURES, **{name: 9.99}), works(), GAP_LIMITS)
    assert failures == [f"{name.removesuffix('_ps')} of 10.0 ps is below 10 ps"]


def test_factors_are_the_slots_over_their_works():
    assert phases.factors(FIGURES, works(t1=1.0e-9, t3=0.8e-9)) == pytest.approx({"t1_factor": 1.1, "t3_factor": 1.25})


@pytest.mark.parametrize("longer", ["first", "second"])
def test_block_clock_takes_the_longer_half(longer):
    figures = dict(FIGURES, t1_ps=4000.0) if longer == "first" else dict(FIGURES, t3_ps=4000.0)
    first, second = halves(figures, works(evaluate=2e-9))
    assert max(first, second) == pytest.approx(6.2e-9)
    assert (first > second) == (longer == "first")
    assert highest_mhz(figures, works(evaluate=2e-9), 100) == pytest.approx(1e3 / 12.4)


def test_block_clock_stops_at_the_rated_clock():
    assert highest_mhz(FIGURES, works(evaluate=1e-9), 50) == 50


def test_whole_mhz_rounds_down_and_keeps_a_whole_value():
    assert whole_mhz(80.99) == 80
    assert whole_mhz(0.5e-6 / (0.5e-6 / 45)) == 45


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_point_of_a_corner_in_either_order(reverse):
    pairs = [(("tt", -40), 40), (("tt", 25), 47)]
    clocks = dict(pairs[::-1] if reverse else pairs)
    assert slowest_points(clocks) == {"tt": (40, -40)}


@pytest.mark.parametrize("reverse", [False, True])
def test_longest_w3_in_either_order(reverse):
    pairs = [(("ss", -40), Point("ss", -40, slow=dict(FIGURES, w3_ps=26000.0))),
             (("ss", 125), Point("ss", 125, slow=dict(FIGURES, w3_ps=9000.0)))]
    points = dict(pairs[::-1] if reverse else pairs)
    assert longest_w3(points) == (26000.0, ("ss", -40))


# Works and limits

def test_works_are_read_from_the_short_slots():
    found = read_works(ROOT / "benches" / "short_slots.toml")
    assert len(found) == 6
    table = tomllib.loads((ROOT / "benches" / "short_slots.toml").read_text())["ss_m40"]
    assert found[("ss", -40)] == Works(table["w1_ns"] * 1e-9, table["w3_ns"] * 1e-9, table["evaluate_ns"] * 1e-9)


def test_missing_key_in_the_short_slots_fails():
    with pytest.raises(PhasesError, match="\\[ss_25\\] has no evaluate_ns"):
        read_works(CASES / "missing_evaluate.toml")


def test_work_that_is_text_fails():
    with pytest.raises(PhasesError, match="\\[tt_125\\] w3_ns must be a positive number"):
        read_works(CASES / "text_work.toml")


def test_missing_short_slots_fail(tmp_path):
    with pytest.raises(PhasesError, match="short-slot file"):
        read_works(tmp_path / "short_slots.toml")


def test_gap_limits_come_from_the_spec_rows():
    assert read_gap_limits(CONFIG) == {"gap23_ps": 10.0, "gap41_ps": 10.0}


def test_config_without_a_gap_row_fails(tmp_path):
    config = tmp_path / "fq.toml"
    config.write_text('[[spec]]\nname = "gap23"\nfigure = "phases.gap23_ps"\nmin = 10\n')
    with pytest.raises(PhasesError, match="one spec row for phases.gap41_ps, found 0"):
        read_gap_limits(config)


# Signoff deck

def test_committed_deck_equals_a_fresh_one():
    assert (ROOT / "benches" / "phases.spice").read_text() == signoff_deck(CONFIG)


def test_deck_takes_ref_from_the_configuration(tmp_path):
    config = tmp_path / "fq.toml"
    config.write_text(CONFIG.read_text().replace(f"{LOWEST_1:g}]", "0.49]"))
    text = signoff_deck(config)
    assert "Vref ref 0 0.49" in text and "Xsource clk ref ss1 ss2 vdd 0 fq_ss" in text


def test_deck_keeps_the_gap_figures_and_fits_w3_in_clk_low():
    text = signoff_deck(CONFIG)
    assert "print gap23_ps" in text and "print gap41_ps" in text
    assert "pulse(0 {vdd} 1n 50p 50p 49.95n 100n)" in text
    assert "meas tran p4_rise when v(p4)=$&half rise=1 td=251.025n" in text
    assert "tran 1p 401n 250.025n 5p" in text
    assert "v(xsource.slot_low)={vdd} v(xsource.slot_high)=0" in text


def test_deck_check_fails_on_a_stale_deck(tmp_path, capsys):
    deck = tmp_path / "phases.spice"
    assert phases.main(["--deck", str(deck)]) == 0
    assert phases.main(["--deck", str(deck), "--check"]) == 0
    deck.write_text(deck.read_text().replace("Vref ref 0", "Vref ref 0 0.45 *"))
    assert phases.main(["--deck", str(deck), "--check"]) == 1
    assert "differs from a fresh deck" in capsys.readouterr().err


# The bench on synthetic phases
#
# The fake simulator writes, for each deck, a periodic copy of the nominal
# cycle at the deck's clock, supply and time span, one sample each 50 ps
# and edges of 200 ps.

FAKE_STEP = 50e-12
FAKE_EDGE = 200e-12


def deck_setting(text, head):
    return next(line.split() for line in text.splitlines() if line.startswith(head))


def periodic_pulses(period, stop, ss2_fall=1.4e-9, block_t4=None):
    half = period / 2
    rises = [phases.clock_rise(period, cycle) for cycle in range(1, int(stop / period) + 3)]
    if block_t4 is not None and period < phases.SLOW_PERIOD:
        # P3 falls a fixed time before P4, as if SS2 fell that late
        p3 = [(rise + half + 0.65e-9, rise + period + 0.25e-9 - block_t4) for rise in rises]
        return dict(periodic_pulses(period, stop, ss2_fall), P3=p3)
    return {
        "CLK": [(rise, rise + half) for rise in rises],
        "SS1": [(rise + 0.05e-9, rise + half + 0.05e-9) for rise in rises],
        "SS2": [(rise + 1.55e-9, rise + half + 0.05e-9 + ss2_fall) for rise in rises],
        "P1": [(rise + 0.65e-9, rise + 1.75e-9) for rise in rises],
        "P2": [(rise + 0.45e-9, rise + half + 0.25e-9) for rise in rises],
        "P3": [(rise + half + 0.65e-9, rise + half + 1.65e-9) for rise in rises],
        "P4": [(None, rises[0] + 0.25e-9)] + [(rise + half + 0.45e-9, rise + period + 0.25e-9) for rise in rises],
    }


def periodic_level(pulses, time, vdd):
    for rise, fall in pulses:
        if rise is not None and time < rise - FAKE_EDGE:
            break
        up = 1.0 if rise is None else min(max((time - rise) / FAKE_EDGE + 0.5, 0.0), 1.0)
        down = min(max((time - fall) / FAKE_EDGE + 0.5, 0.0), 1.0)
        value = min(up, 1.0 - down)
        if value > 0:
            return vdd * value
    return 0.0


def write_periodic(path, deck_text, drop=(), ss2_fall=1.4e-9, block_t4=None):
    period = float(deck_setting(deck_text, "Vclk")[-1].rstrip(")"))
    vdd = float(deck_setting(deck_text, "Vdd")[3])
    _, _, stop, begin, _ = deck_setting(deck_text, "tran")
    stop, begin = float(stop), float(begin)
    pulses = periodic_pulses(period, stop, ss2_fall, block_t4)
    pulses = {signal: items for signal, items in pulses.items() if signal not in drop}
    names = [signal for signal in phases.SIGNALS if signal in pulses]
    lines = [" time " + " ".join(f"v({signal.lower()})" for signal in names)]
    count = math.ceil((stop - begin) / FAKE_STEP) + 1
    for index in range(count):
        time = begin + index * FAKE_STEP
        values = [time, *(periodic_level(pulses[signal], time, vdd) for signal in names)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def fake_periodic(drop=(), ss2_fall=1.4e-9, block_t4=None):
    def run(decks, workdir, workers):
        outcomes = []
        for deck in decks:
            folder = Path(workdir) / deck.name
            folder.mkdir(parents=True, exist_ok=True)
            write_periodic(folder / "wave.txt", deck.text, drop, ss2_fall, block_t4)
            outcomes.append(Outcome(deck.name, folder, figures={}))
        return outcomes
    return run


def steady_arguments(tmp_path, *more):
    return ["--netlist-dir", str(CELLS), "--out", str(tmp_path / "out.md"), "--work", str(tmp_path / "work"),
            "--case", "steady", "--short-slots", str(CASES / "short_slots.toml"), *more]


@pytest.fixture(scope="module")
def periodic_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("periodic")
    patch = pytest.MonkeyPatch()
    patch.setattr(phases, "run_decks", fake_periodic())
    try:
        results = phases.run_bench(CELLS, folder, 1, list(CORNERS), list(phases.TEMPS), True, False,
                                   CASES / "short_slots.toml", CONFIG)
    finally:
        patch.undo()
    return results


def test_synthetic_phases_reach_the_rated_clock_at_every_point(periodic_results):
    assert periodic_results.failures == []
    assert periodic_results.reached == {key: phases.RATED_MHZ[key[0]] for key in phases.all_points()}
    point = periodic_results.points[("ss", 125)]
    assert point.slow["t1_ps"] == pytest.approx(1100, abs=1)
    assert point.slow["w3_ps"] == pytest.approx(1400, abs=1)
    assert point.slow["t3_factor"] == pytest.approx(1000 / 900, abs=0.002)
    assert point.block["t2_ps"] == pytest.approx(10000 - 1500, abs=1)


def test_clocks_file_reads_back(periodic_results, tmp_path):
    path = tmp_path / "block_clocks.toml"
    path.write_text(clocks_text(periodic_results, "python -m flank_quad.phases"))
    assert read_clocks(path) == periodic_results.reached
    assert check_clocks(path, periodic_results) == ([], [])


def committed(tmp_path, results, point, mhz):
    path = tmp_path / "block_clocks.toml"
    text = clocks_text(results, "python -m flank_quad.phases")
    name = phases.point_name(*point)
    path.write_text(text.replace(f"[{name}]\nmhz = {results.reached[point]}", f"[{name}]\nmhz = {mhz}"))
    return path


def test_committed_clock_above_the_reached_one_fails(periodic_results, tmp_path):
    problems, _ = check_clocks(committed(tmp_path, periodic_results, ("ss", 125), 51), periodic_results)
    assert problems == [f"ss_125: 51 MHz in {tmp_path / 'block_clocks.toml'} is above the 50 MHz that the run reaches"]


def test_committed_clock_below_the_reached_one_is_a_note(periodic_results, tmp_path):
    problems, notes = check_clocks(committed(tmp_path, periodic_results, ("tt", 25), 99), periodic_results)
    assert problems == [] and len(notes) == 1 and "tt_25: 99 MHz" in notes[0]


def test_committed_clock_where_the_run_reaches_none_fails(periodic_results, tmp_path):
    path = tmp_path / "block_clocks.toml"
    path.write_text(clocks_text(periodic_results, "python -m flank_quad.phases"))
    results = Results(CELLS, dict(periodic_results.points))
    results.points[("tt", -40)] = Point("tt", -40, failures=["broken"])
    problems, _ = check_clocks(path, results)
    assert problems == ["tt_m40: the run reaches no clock, the file gives 100 MHz"]


@pytest.mark.parametrize("text, message", [
    ("[tt_25]\nmhz = 100\n", "no table \\[tt_m40\\]"),
    ("[tt_25]\nmhz = \"fast\"\n", "\\[tt_25\\] mhz is not a number"),
    ("[tt_25\nmhz = 100\n", "not valid TOML"),
], ids=["missing_point", "text", "garbled"])
def test_broken_clocks_file_fails(periodic_results, tmp_path, text, message):
    path = tmp_path / "block_clocks.toml"
    full = clocks_text(periodic_results, "python -m flank_quad.phases")
    path.write_text(full.replace("[tt_25]\nmhz = 100\n", text) if "no table" not in message else text)
    with pytest.raises(PhasesError, match=message):
        check_clocks(path, periodic_results)


def test_main_writes_and_then_checks_the_clocks(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(phases, "run_decks", fake_periodic())
    clocks = tmp_path / "block_clocks.toml"
    assert phases.main(steady_arguments(tmp_path, "--clocks", str(clocks))) == 0
    assert clocks.read_text().startswith("# Written by `python -m flank_quad.phases --netlist-dir")
    assert phases.main(steady_arguments(tmp_path, "--clocks", str(clocks), "--check")) == 0
    clocks.write_text(clocks.read_text().replace("[tt_125]\nmhz = 100", "[tt_125]\nmhz = 101"))
    assert phases.main(steady_arguments(tmp_path, "--clocks", str(clocks), "--check")) == 1
    assert "tt_125: 101 MHz" in capsys.readouterr().err


@pytest.mark.parametrize("drop, message", [
    (("SS2",), "no column v\\(ss2\\)"),
    (("P3",), "no column v\\(p3\\)"),
    (("P1",), "no column v\\(p1\\)"),
], ids=["w1_w3", "t3", "t1"])
def test_main_fails_without_a_replica_figure_and_writes_no_clocks(tmp_path, monkeypatch, capsys, drop, message):
    monkeypatch.setattr(phases, "run_decks", fake_periodic(drop=drop))
    clocks = tmp_path / "block_clocks.toml"
    assert phases.main(steady_arguments(tmp_path, "--clocks", str(clocks))) == 1
    error = capsys.readouterr().err
    assert len([line for line in error.splitlines() if line.startswith("phases: failed: slow_")]) == 6
    assert re.search(message, error) and "not written" in error
    assert not clocks.exists()


def test_main_fails_on_a_garbled_replica_figure(tmp_path, monkeypatch, capsys):
    def garbled(decks, workdir, workers):
        outcomes = fake_periodic()(decks, workdir, workers)
        for outcome in outcomes:
            path = outcome.folder / "wave.txt"
            lines = path.read_text().splitlines()
            # SS2 is the fourth column
            fields = lines[100].split()
            fields[3] = "1.2e-0x"
            lines[100] = " ".join(fields)
            path.write_text("\n".join(lines) + "\n")
        return outcomes

    monkeypatch.setattr(phases, "run_decks", garbled)
    assert phases.main(steady_arguments(tmp_path, "--clocks", str(tmp_path / "block_clocks.toml"))) == 1
    assert "unreadable value" in capsys.readouterr().err
    assert not (tmp_path / "block_clocks.toml").exists()


def test_main_fails_when_w3_outlasts_clk_low(tmp_path, monkeypatch, capsys):
    # at the 50 MHz block clock of ss, CLK low is 10 ns
    monkeypatch.setattr(phases, "run_decks", fake_periodic(ss2_fall=12e-9))
    assert phases.main(steady_arguments(tmp_path, "--corner", "ss", "--temp", "125")) == 1
    assert "w3 does not fit in CLK low" in capsys.readouterr().err


def test_main_refuses_a_missing_key_in_the_short_slots(tmp_path, capsys):
    arguments = steady_arguments(tmp_path)
    arguments[arguments.index("--short-slots") + 1] = str(CASES / "missing_evaluate.toml")
    assert phases.main(arguments) == 2
    assert "[ss_25] has no evaluate_ns" in capsys.readouterr().err


def test_clocks_need_every_point(tmp_path):
    with pytest.raises(SystemExit):
        phases.main(steady_arguments(tmp_path, "--corner", "tt", "--clocks", str(tmp_path / "clocks.toml")))



# Runs again below the formula's clock

def test_next_clock_lengthens_the_half_by_the_shortfall():
    assert next_mhz(45, 106.0) == 44
    assert next_mhz(20, 500.0) == 19
    assert next_mhz(20, 2600.0) == 18


def test_next_clock_is_at_least_one_mhz_lower():
    assert next_mhz(45, 0.001) == 44


def long_evaluate(tmp_path, point, evaluate):
    path = tmp_path / "short_slots.toml"
    lines = (CASES / "short_slots.toml").read_text().splitlines()
    start = lines.index(f"[{point}]")
    index = next(i for i in range(start, len(lines)) if lines[i].startswith("evaluate_ns"))
    lines[index] = f"evaluate_ns = {evaluate}"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_t2_short_at_the_formula_clock_runs_again_lower(tmp_path, monkeypatch):
    # With an 8 ns evaluate the first half is 0.2 + 1.1 + 8 ns, 53.76 MHz. At
    # 53 MHz the synthetic t2 is 9.434 - 1.5 ns, 66 ps short, and at 52 MHz it fits.
    monkeypatch.setattr(phases, "run_decks", fake_periodic())
    results = phases.run_bench(CELLS, tmp_path / "work", 1, ["tt"], [25], True, False,
                               long_evaluate(tmp_path, "tt_25", 8.0), CONFIG)
    point = results.points[("tt", 25)]
    assert results.failures == []
    assert point.mhz == pytest.approx(0.5e3 / 9.3)
    assert [mhz for mhz, _ in point.tries] == [53]
    assert set(point.tries[0][1]) == {"t2_ps"} and point.tries[0][1]["t2_ps"] == pytest.approx(65.6, abs=1)
    assert point.reached == 52 and point.block["t2_ps"] >= 8000


def test_shortfall_that_stays_fails_after_the_last_run(tmp_path, monkeypatch):
    monkeypatch.setattr(phases, "run_decks", fake_periodic(block_t4=1e-9))
    results = phases.run_bench(CELLS, tmp_path / "work", 1, ["ss"], [125], True, False,
                               CASES / "short_slots.toml", CONFIG)
    point = results.points[("ss", 125)]
    assert point.reached is None and len(point.tries) == phases.BLOCK_TRIES - 1
    assert results.failures and "t4 of 1000.0 ps is short of the slowest type 3 evaluate" in results.failures[-1]


def test_short_t1_at_the_block_clock_fails_without_another_run(tmp_path, monkeypatch):
    # t1 does not grow with the half cycle, so a lower clock cannot help
    path = tmp_path / "short_slots.toml"
    path.write_text((CASES / "short_slots.toml").read_text().replace("w1_ns = 1.0", "w1_ns = 1.101"))
    monkeypatch.setattr(phases, "run_decks", fake_periodic())
    results = phases.run_bench(CELLS, tmp_path / "work", 1, ["tt"], [25], True, False, path, CONFIG)
    point = results.points[("tt", 25)]
    assert point.block_mhz is None and point.tries == []
    assert results.failures == ["tt_25 at 10 MHz: t1 of 1100.0 ps is short of the t1 work, 1101.0 ps"]
