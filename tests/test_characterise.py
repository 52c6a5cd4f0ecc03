import pytest

from conftest import CASES, ROOT
from flank_quad import characterise as ch
from flank_quad.waves import WaveError


def ramp_wave(t0, t1, v0, v1, times):
    values = []
    for t in times:
        share = min(1.0, max(0.0, (t - t0) / (t1 - t0)))
        values.append(v0 + share * (v1 - v0))
    return values


TIMES = [i * 0.01 for i in range(1001)]


def inverter_gate():
    return ch.read_gate(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice", "P1")


def nand_gate():
    return ch.read_gate(ROOT / "cells/fq_nand3_t2/fq_nand3_t2.spice", "P2")


# edge measurement

def test_delay_and_slew_of_straight_ramps():
    vin = ramp_wave(1.0, 2.0, 0.0, 1.2, TIMES)
    vout = ramp_wave(2.0, 4.0, 0.7, 0.1, TIMES)
    delay, slew = ch.edge_figures(TIMES, vin, vout, 0.6, True, False, 0.9, 9.0)
    assert delay == pytest.approx(1.5, abs=1e-6)
    assert slew == pytest.approx(1.2, abs=1e-6)


def test_output_moving_the_wrong_way_fails():
    vin = ramp_wave(1.0, 2.0, 0.0, 1.2, TIMES)
    vout = ramp_wave(2.0, 4.0, 0.1, 0.7, TIMES)
    with pytest.raises(ch.CharacteriseError, match="not a falling edge"):
        ch.edge_figures(TIMES, vin, vout, 0.6, True, False, 0.9, 9.0)


@pytest.mark.parametrize("excursion, fails", [(ch.LEAST_EXCURSION * 0.98, True), (ch.LEAST_EXCURSION * 1.02, False)])
def test_least_excursion(excursion, fails):
    vin = ramp_wave(1.0, 2.0, 0.0, 1.2, TIMES)
    vout = ramp_wave(2.0, 4.0, 0.5, 0.5 - excursion, TIMES)
    if fails:
        with pytest.raises(ch.CharacteriseError, match="not a falling edge"):
            ch.edge_figures(TIMES, vin, vout, 0.6, True, False, 0.9, 9.0)
    else:
        ch.edge_figures(TIMES, vin, vout, 0.6, True, False, 0.9, 9.0)


def test_input_that_never_crosses_fails():
    vin = ramp_wave(1.0, 2.0, 0.0, 0.5, TIMES)
    vout = ramp_wave(2.0, 4.0, 0.7, 0.1, TIMES)
    with pytest.raises(ch.CharacteriseError, match="input never crosses"):
        ch.edge_figures(TIMES, vin, vout, 0.6, True, False, 0.9, 9.0)


# worst case picks

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_case_wins_in_either_order(order):
    cases = [{"delay": 0.30, "slew": 0.9, "case": "fast"}, {"delay": 0.31, "slew": 0.5, "case": "slow"}]
    chosen = ch.slowest([cases[i] for i in order])
    assert chosen["case"] == "slow"
    assert chosen["slew"] == 0.5


def test_no_case_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_capacitance_spans_both_extremes(order):
    values = [1.0e-15, 4.0e-15]
    assert ch.pin_capacitance([values[i] for i in order]) == pytest.approx(2.0e-15)


def test_capacitance_without_values_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.pin_capacitance([])


# constraint pass levels, a case just past each

@pytest.mark.parametrize("held, passes", [(0.08, True), (0.081, False)])
def test_stored_zero_at_the_highest_zero(held, passes):
    constraint = ch.Constraint("A", "setup_falling", "P2", "rise_constraint", "rise", "low")
    assert ch.constraint_passes(constraint, held, (0.08, 0.45)) is passes


@pytest.mark.parametrize("held, passes", [(0.45, True), (0.449, False)])
def test_stored_one_at_the_lowest_one(held, passes):
    constraint = ch.Constraint("A", "hold_falling", "P2", "rise_constraint", "rise", "high")
    assert ch.constraint_passes(constraint, held, (0.08, 0.45)) is passes


def test_search_finds_the_least_passing_offset():
    search = ch.Search(-5.0, 10.0)
    while not search.finished:
        search.record(search.probe >= 1.234)
    assert search.result == pytest.approx(1.234, abs=15.0 / 2 ** ch.SEARCH_ROUNDS)


# waveforms

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_wave_is_read(tmp_path):
    wave = ch.read_wave(write(tmp_path, "time v(y)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n"))
    assert wave["v(y)"] == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text, message", [
    ("", "empty or truncated"),
    ("time v(y)\n0 0.1\n", "empty or truncated"),
    ("time v(y)\n0 0.1\n1e-9\n2e-9 0.3\n", "1 values where 2"),
    ("time v(y)\n0 0.1\n1e-9 nan\n2e-9 0.3\n", "not finite"),
    ("time v(y)\n0 0.1\n1e-9 0.x2\n2e-9 0.3\n", "unreadable value"),
    ("v(y) time\n0 0.1\n1e-9 0.2\n2e-9 0.3\n", "header"),
    ("time v(y)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n", "does not increase"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        ch.read_wave(write(tmp_path, text))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveError, match="waveform missing"):
        ch.read_wave(tmp_path / "wave.txt")


def test_garbled_ngspice_waveform_case():
    with pytest.raises(WaveError, match="unreadable value"):
        ch.read_wave(CASES / "characterise" / "garbled_wave.txt")


def test_truncated_ngspice_waveform_case():
    with pytest.raises(WaveError, match="values where"):
        ch.read_wave(CASES / "characterise" / "truncated_wave.txt")


# gates, arcs and sequences

def test_gate_types_are_read():
    inverter, nand = inverter_gate(), nand_gate()
    assert (inverter.top, inverter.control, inverter.inputs, inverter.control_at_output) == ("P1", "P2", ("A",), True)
    assert (nand.top, nand.control, nand.inputs, nand.control_at_output) == ("P2", "P3", ("A", "B", "C"), False)


def test_configured_vectors_show_the_inverter_arcs():
    corners, setups = ch.read_config(ROOT / "signoff/fq.toml", ROOT)
    setup = next(s for s in setups if s.name == "fq_inv_t1")
    gate = inverter_gate()
    for arc in ch.gate_arcs(gate):
        assert ch.vector_cases(gate, setup.vectors, arc), arc.key


def test_generated_sequence_for_an_arc_the_vectors_miss():
    gate = nand_gate()
    arc = ch.Arc("P2", "fall", "fall", "falling_edge")
    (case,) = ch.generated_case(gate, arc)
    before, after = case.states[case.index - 1], case.states[case.index]
    assert (before["P2"], after["P2"], after["P3"]) == (1, 0, 1)
    assert all(after[p] for p in gate.inputs)


def test_unknown_pin_in_a_vector_fails():
    gate = inverter_gate()
    with pytest.raises(ch.CharacteriseError, match="unknown pin"):
        ch.walk(gate, [(True, {"P9": 1})])


def test_unreadable_vector_fails():
    with pytest.raises(ch.CharacteriseError, match="cannot read vector"):
        ch.parse_vector("P1=2")


# configuration and inputs

def test_corners_merge_the_locked_ones():
    corners, setups = ch.read_config(ROOT / "signoff/fq.toml", ROOT)
    names = [c.name for c in corners]
    assert names[:2] == ["tt", "ss"]
    cold = next(c for c in corners if c.name == "ss_m40")
    assert (cold.process, cold.vdd, cold.temp) == ("ss", 1.08, -40.0)


def test_cell_without_step_fails(tmp_path):
    config = tmp_path / "signoff" / "fq.toml"
    config.parent.mkdir()
    config.write_text('[library]\ncells = ["fq_inv_t1"]\n[[cell]]\nname = "fq_inv_t1"\nprecharge = "P1"\n'
                      'levels = {A = [0.08, 0.45]}\nvectors = ["? P1=1 P2=1"]\n')
    with pytest.raises(ch.CharacteriseError, match="no step_ns"):
        ch.read_config(config, tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="configuration not found"):
        ch.read_config(tmp_path / "fq.toml", tmp_path)


def test_missing_netlist_fails(tmp_path):
    corner = ch.Corner("tt", "tt", 1.2, 25)
    setup = ch.CellSetup("fq_inv_t1", "P1", {}, 10.0, [])
    with pytest.raises(ch.CharacteriseError, match="extracted netlist not found"):
        ch.characterise_corner(corner, [setup], tmp_path, tmp_path, ROOT / "cells", tmp_path / "work", 1, (0.08, 0.45))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="LEF not found"):
        ch.lef_area(tmp_path / "fq_inv_t1.lef")


def test_measured_edge_follows_the_other_edges_of_its_vector():
    gate = inverter_gate()
    vectors = [(False, {"P1": 1, "P2": 1, "A": 1}), (True, {"P1": 0}), (True, {"P2": 0}), (True, {"P1": 1, "P2": 1})]
    rise = ch.Arc("P1", "rise", "rise", "preset")
    (case,) = ch.vector_cases(gate, vectors, rise)
    assert case.index == 3
    # measured last, P2's own edge meets an output that P1 already precharges
    assert ch.vector_cases(gate, vectors, ch.Arc("P2", "rise", "fall", "rising_edge")) == []


def test_capacitance_states_are_those_the_vectors_show():
    gate = inverter_gate()
    vectors = [(False, {"P1": 1, "P2": 1}), (True, {"P1": 0}), (True, {"A": 1})]
    assert ch.toggle_states(gate, vectors, "A") == [{"P1": 0, "P2": 1}]
    assert len(ch.toggle_states(gate, vectors, "P2")) == 4


def test_leakage_states_drive_the_output():
    for gate in (inverter_gate(), nand_gate()):
        states = ch.leakage_states(gate)
        assert len(states) == 3
        for state in states:
            driven = state[gate.top] or (state[gate.control] and all(state[p] for p in gate.inputs))
            assert driven


def test_hold_follows_the_place_of_the_control_device():
    kinds = {c.kind for c in ch.gate_constraints(inverter_gate())}
    assert kinds == {"setup_falling", "hold_falling", "non_seq_setup_falling"}
    nand = {(c.kind, c.related) for c in ch.gate_constraints(nand_gate())}
    assert nand == {("setup_falling", "P3"), ("hold_rising", "P2"), ("non_seq_setup_rising", "P3")}
