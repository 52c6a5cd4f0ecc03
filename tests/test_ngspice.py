import stat

import pytest

from flank_quad import ngspice
from flank_quad.ngspice import Deck, SimulationError, check_output, parse_figures, run_deck, run_decks

DIVIDER = """* divider
V1 in 0 1.2
R1 in mid 1k
R2 mid 0 1k
.control
op
let half = v(mid)
print half
.endc
.end
"""


def fake_ngspice(folder, script):
    path = folder / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# Parsing

def test_parses_a_figure():
    assert parse_figures("vpre                =  7.470000e-01\n", ["vpre"]) == {"vpre": 0.747}


def test_trig_targ_line_keeps_the_first_value():
    line = "tev                 =  7.330936e-10 targ=  3.258094e-09 trig=  2.525000e-09\n"
    assert parse_figures(line, ["tev"]) == {"tev": 7.330936e-10}


def test_truncated_value_fails():
    with pytest.raises(SimulationError, match="unparsable"):
        parse_figures("vpre = 7.47e-\n", ["vpre"])


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="unparsable"):
        parse_figures("vpre = 0.7x47\n", ["vpre"])


def test_output_cut_before_a_figure_fails():
    with pytest.raises(SimulationError, match="tev is missing"):
        parse_figures("vpre = 0.747\n", ["vpre", "tev"])


def test_figure_that_is_not_finite_fails():
    with pytest.raises(SimulationError, match="not finite"):
        parse_figures("vpre = nan\n", ["vpre"])


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(SimulationError, match="different values"):
        parse_figures("vpre = 0.747\nvpre = 0.748\n", ["vpre"])


def test_figure_printed_twice_with_one_value_is_kept():
    assert parse_figures("vpre = 0.747\nvpre = 0.747\n", ["vpre"]) == {"vpre": 0.747}


def test_longer_name_is_not_taken_for_a_shorter_one():
    with pytest.raises(SimulationError, match="missing"):
        parse_figures("vpre_late = 0.7\n", ["vpre"])


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  tev  when(WHEN) : out of interval",
        "Error: measure  y4_23  find(AT) : out of interval",
        "xyz: error: unknown node",
        " meas tran tev when v(y)=0.12 fall=1 failed!",
    ],
)
def test_error_lines_fail(line):
    with pytest.raises(SimulationError):
        check_output("Circuit: * deck\n" + line + "\n", "deck")


def test_clean_output_passes():
    check_output("Circuit: * deck\nNote: No compatibility mode selected!\nvpre = 0.7\n", "deck")


# Running

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        run_deck(Deck("missing", DIVIDER, ("half",)), tmp_path, executable="no-such-ngspice")


def test_non_zero_exit_fails(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'half = 0.6'\nexit 3\n")
    with pytest.raises(SimulationError, match="status 3"):
        run_deck(Deck("exit", DIVIDER, ("half",)), tmp_path / "runs", executable=program)


def test_error_printed_by_ngspice_fails(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'half = 0.6'\necho 'Error: no such vector half' >&2\n")
    with pytest.raises(SimulationError, match="no such vector"):
        run_deck(Deck("stderr", DIVIDER, ("half",)), tmp_path / "runs", executable=program)


def test_hang_guard_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "HANG_GUARD_SECONDS", 1)
    program = fake_ngspice(tmp_path, "sleep 5\necho 'half = 0.6'\n")
    with pytest.raises(SimulationError, match="hung"):
        run_deck(Deck("hang", DIVIDER, ("half",)), tmp_path / "runs", executable=program)


def test_one_thread_and_own_folder(tmp_path):
    script = (
        "echo \"threads = $OMP_NUM_THREADS\"\n"
        "grep -c '^set num_threads=1$' .spiceinit | sed 's/^/init = /'\n"
        "test -f deck.spice && echo 'deck = 1'\n"
    )
    program = fake_ngspice(tmp_path, script)
    figures = run_deck(Deck("threads", DIVIDER, ("threads", "init", "deck")), tmp_path / "runs", executable=program)
    assert figures == {"threads": 1, "init": 1, "deck": 1}
    assert (tmp_path / "runs" / "threads" / "ngspice.log").is_file()


def test_pool_keeps_failures_apart(tmp_path):
    program = fake_ngspice(tmp_path, "grep -q broken deck.spice && exit 1\necho 'half = 0.6'\n")
    decks = [Deck("good", DIVIDER, ("half",)), Deck("bad", DIVIDER + "* broken\n", ("half",))]
    outcomes = {outcome.name: outcome for outcome in run_decks(decks, tmp_path / "runs", 2, program)}
    assert outcomes["good"].ok and outcomes["good"].figures == {"half": 0.6}
    assert not outcomes["bad"].ok and outcomes["bad"].figures is None
    assert "status 1" in outcomes["bad"].error


def test_pool_refuses_repeated_names(tmp_path):
    with pytest.raises(ValueError, match="unique"):
        run_decks([Deck("same", DIVIDER, ()), Deck("same", DIVIDER, ())], tmp_path)


def test_real_ngspice_run(tmp_path):
    figures = run_deck(Deck("divider", DIVIDER, ("half",)), tmp_path)
    assert figures["half"] == pytest.approx(0.6)
