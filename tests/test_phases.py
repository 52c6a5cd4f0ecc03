import shutil
from pathlib import Path

import pytest

from flank_quad import phases
from flank_quad.ngspice import Outcome
from flank_quad.waves import WaveError, read_wave
from flank_quad.phases import (
    CORNERS,
    FEEDBACK_NODES,
    SEQUENCE,
    Edges,
    NetlistError,
    PhasesError,
    cycle_figures,
    gap,
    load_netlists,
    settled_after,
    startup_run,
    startup_states,
    states_between,
    steady_run,
)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "phases"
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
        "p1_rise_margin_ps": 200,
        "p1_fall_margin_ps": 3500,
        "p3_rise_margin_ps": 200,
        "p3_fall_margin_ps": 3600,
        "w_ps": 1500,
        "w_fall_ps": 1400,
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


def test_p1_rising_before_p2_gives_a_negative_margin():
    figures = cycle_figures(edges_of({"P1": [(1.40, 2.75), (11.65, 12.75)]}), ANCHOR)
    assert figures["p1_rise_margin_ps"] == pytest.approx(-50, abs=0.01)
    assert figures["t1_ps"] == pytest.approx(1300, abs=0.01)


def test_phase_that_never_rises_fails():
    with pytest.raises(PhasesError, match="P3 has no rising edge"):
        cycle_figures(edges_of({"P3": []}), ANCHOR)


def test_missing_column_fails():
    wave = synthetic()
    del wave["v(ss2)"]
    with pytest.raises(PhasesError, match="no column v\\(ss2\\)"):
        cycle_figures(Edges(wave, VDD / 2), ANCHOR)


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


def test_startup_covers_every_state_of_the_feedback():
    states = startup_states()
    assert len(states) == 2 ** len(FEEDBACK_NODES) == 64
    assert len({tuple(bit for _, bit in state) for state in states}) == 64


def test_startup_deck_sets_the_state_and_no_nodeset_on_it():
    netlists = load_netlists(CELLS)
    state = tuple((node, 1) for node in FEEDBACK_NODES)
    run = startup_run(CORNERS["tt"], 25, netlists, state, True)
    text = run.deck.text
    for node in FEEDBACK_NODES:
        assert f".ic v({node})=1.2" in text
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(p2)" not in nodeset and "v(p4)" not in nodeset
    assert "pulse(1.2 0 " in text


def test_steady_deck_loads_each_phase():
    run = steady_run(CORNERS["ss"], -40, load_netlists(CELLS))
    text = run.deck.text
    assert ".temp -40" in text and "mos_ss" in text
    for phase in ("p1", "p2", "p3", "p4"):
        assert f"C{phase} {phase} 0 4.000000e-14" in text
    assert "pulse(0 1.08 " in text and "2.000000e-08)" in text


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
    assert ".subckt fq_ss CLK SS1 SS2 VDD VSS" in netlists["fq_ss"]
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
    assert len(rows) == 6 and all("| failed |" in row for row in rows)


def test_main_fails_on_a_run_that_failed(tmp_path, monkeypatch):
    def failing(decks, workdir, workers):
        return [Outcome(deck.name, Path(workdir) / deck.name, error=f"{deck.name}: broken") for deck in decks]

    monkeypatch.setattr(phases, "run_decks", failing)
    out = tmp_path / "out.md"
    code = phases.main(["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path)])
    text = out.read_text()
    assert code == 1
    assert "phases_ss_m40: broken" in text and "startup_tt_25_high_111111: broken" in text
    assert "| 111111 | failed | failed |" in text
