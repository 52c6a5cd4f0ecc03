from dataclasses import replace
from pathlib import Path

import pytest

from flank_quad import swing
from flank_quad.ngspice import Outcome, run_deck
from flank_quad.swing import (
    CHAINS,
    CORNERS,
    GATES,
    NetlistError,
    Read,
    SlotError,
    Timing,
    capacitances,
    chain_deck,
    chain_reads,
    chain_timing,
    check_chain,
    check_reads,
    instance,
    is_wrong,
    judge_chain,
    load_netlist,
    lowest_high_read_by,
    may_drive,
    nand3_evaluate_deck,
    precharge_width,
    random_bits,
    read_short_slots,
    source_points,
)

CELLS = Path(__file__).resolve().parents[1] / "cells"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "fq.toml"
SLOT_CASES = Path(__file__).resolve().parent / "cases" / "swing"
SLOTS = SLOT_CASES / "short_slots.toml"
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


def section(text, heading):
    lines = text.splitlines()
    start = lines.index(heading) + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")), len(lines))
    return lines[start:end]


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


def nand3_chain_figures(timing, bits):
    reads = chain_reads(timing, CHAINS["nand3"].kinds, bits)
    figures = {read.figure: 0.60 if read.expected else 0.0 for read in reads}
    return reads, figures


def pick(reads, bit, node):
    return next(read for read in reads if read.bit == bit and read.node == node)


@pytest.mark.parametrize("worst_first", [True, False])
def test_nand3_chain_judging_picks_the_worst_reads_in_either_order(worst_first):
    reads, figures = nand3_chain_figures(Timing(20e-9), [1, 1, 0, 0])
    # A 1 at a NAND3 input and a 0 at a NAND3 output, each worse in one bit
    # than in the other, with the worse read coming first or last
    highs = (0.44, 0.47) if worst_first else (0.47, 0.44)
    lows = (0.30, 0.05) if worst_first else (0.05, 0.30)
    figures[pick(reads, 0, "y2").figure], figures[pick(reads, 1, "y2").figure] = highs
    figures[pick(reads, 0, "y3").figure], figures[pick(reads, 1, "y3").figure] = lows
    result = judge_chain(reads, figures, H0, L1)
    assert result.lowest_high == 0.44
    assert result.highest_low == 0.30
    assert result.margin == pytest.approx(-0.18)
    assert dict(result.wrong) == {"y2": 1, "y3": 1}
    assert lowest_high_read_by(reads, figures, "t2") == 0.44


@pytest.mark.parametrize("order", [(0.52, 0.49), (0.49, 0.52)])
def test_lowest_high_at_the_nand3_inputs_ignores_other_readers(order):
    reads, figures = nand3_chain_figures(Timing(20e-9), [1, 0])
    figures[pick(reads, 0, "y2").figure], figures[pick(reads, 1, "y5").figure] = order
    figures[pick(reads, 0, "y4").figure] = 0.30
    assert lowest_high_read_by(reads, figures, "t2") == 0.49
    assert judge_chain(reads, figures, H0, L1).lowest_high == 0.30


def test_chain_that_reads_no_nand3_has_no_nand3_input_level():
    reads = chain_reads(Timing(20e-9), CHAINS["inverters"].kinds, [1, 0])
    figures = {read.figure: 0.6 for read in reads}
    with pytest.raises(ValueError, match="no gate of kind t2"):
        lowest_high_read_by(reads, figures, "t2")


# Short slots

def test_short_slots_are_read_for_every_point():
    slots = read_short_slots(SLOTS)
    assert sorted(slots) == sorted(f"{corner}_{temp}" for corner in ("tt", "ss") for temp in ("m40", "25", "125"))
    ss_m40 = slots["ss_m40"]
    assert (ss_m40.w1, ss_m40.w3, ss_m40.w3_register) == pytest.approx((2.10e-9, 11.50e-9, 1.20e-9))
    assert ss_m40.nand3_mhz == 28.0
    # at the rated clock exactly, the limit itself
    assert slots["tt_125"].nand3_mhz == 100.0


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_point.toml", r"no table \[ss_125\]"),
        ("missing_key.toml", r"\[tt_25\] has no w3_register_ns"),
        ("zero_width.toml", r"\[ss_m40\] w1_ns must be positive, got 0"),
        ("negative_clock.toml", r"\[ss_25\] nand3_mhz must be positive, got -40"),
        ("text_width.toml", r"\[tt_m40\] w3_ns is not a number"),
        ("nan_width.toml", r"\[ss_m40\] w3_register_ns is not a number: nan"),
        ("above_rated.toml", r"\[tt_125\] nand3_mhz of 100.5 is above the rated clock of 100 MHz"),
        ("garbled.toml", "not valid TOML"),
    ],
)
def test_garbled_short_slot_file_fails(case, message):
    with pytest.raises(SlotError, match=message):
        read_short_slots(SLOT_CASES / case)


def test_missing_short_slot_file_fails(tmp_path):
    with pytest.raises(SlotError, match="short-slot file not found"):
        read_short_slots(tmp_path / "short_slots.toml")


def test_value_of_true_is_not_a_number(tmp_path):
    text = SLOTS.read_text().replace("nand3_mhz = 90.0", "nand3_mhz = true")
    (tmp_path / "short_slots.toml").write_text(text)
    with pytest.raises(SlotError, match=r"\[tt_25\] nand3_mhz is not a number: True"):
        read_short_slots(tmp_path / "short_slots.toml")


def test_main_reports_a_garbled_short_slot_file(tmp_path, capsys):
    out = tmp_path / "out.md"
    code = swing.main(
        ["--netlist-dir", str(CELLS), "--out", str(out), "--config", str(CONFIG)]
        + ["--slots", str(SLOT_CASES / "missing_key.toml")]
    )
    assert code == 2
    assert "has no w3_register_ns" in capsys.readouterr().err
    assert not out.exists()


def test_each_chain_takes_its_own_widths_and_clock():
    slots = swing.ShortSlots(w1=1.6e-9, w3=4.2e-9, w3_register=1.2e-9, nand3_mhz=80.0)
    register = chain_timing(CHAINS["inverters"], CORNERS["tt"], slots)
    nand3 = chain_timing(CHAINS["nand3"], CORNERS["tt"], slots)
    assert (register.period, register.short_slot, register.p3_slot) == pytest.approx((10e-9, 1.6e-9, 1.2e-9))
    assert (nand3.period, nand3.short_slot, nand3.p3_slot) == pytest.approx((12.5e-9, 1.6e-9, 4.2e-9))


def test_single_cell_decks_precharge_for_their_own_short_slot():
    slots = swing.ShortSlots(w1=1.6e-9, w3=4.2e-9, w3_register=1.2e-9, nand3_mhz=80.0)
    assert precharge_width(GATES["t1"], slots) == 1.6e-9
    assert precharge_width(GATES["t3"], slots) == 1.2e-9
    netlists = swing.load_netlists(CELLS)
    deck = swing.precharge_deck(GATES["t3"], CORNERS["tt"], netlists, H0, 1e-15, 1.2e-9)
    assert f"at={swing.START + 1.2e-9 + swing.EDGE / 2:.6e}" in deck.text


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


@pytest.mark.parametrize("p1, p3", [(2e-9, 7e-9), (7e-9, 2e-9)])
def test_p3_width_apart_from_p1_moves_only_the_second_half(p1, p3):
    timing = Timing(20e-9, short_slot=p1, p3_slot=p3)
    edges = timing.phase_edges()
    assert edges["P1"] == pytest.approx((0.0, p1))
    assert edges["P2"] == pytest.approx((0.0, 10e-9 - swing.GAP))
    assert edges["P3"] == pytest.approx((10e-9, 10e-9 + p3))
    assert edges["P4"] == pytest.approx((10e-9, 20e-9 - swing.GAP))


def test_p3_width_defaults_to_the_p1_width():
    timing = Timing(20e-9, short_slot=2e-9)
    assert timing.p3_slot == 2e-9
    assert timing.phase_edges()["P3"] == pytest.approx((10e-9, 12e-9))


@pytest.mark.parametrize("wide", ["P1", "P3"])
def test_either_half_without_a_long_slot_is_refused(wide):
    # The other half keeps a long slot of several nanoseconds
    period = 20e-9
    widest = period / 2 - swing.GAP - swing.EDGE

    def timing(width):
        widths = {"P1": 1.5e-9, "P3": 1.5e-9, wide: width}
        return Timing(period, short_slot=widths["P1"], p3_slot=widths["P3"])

    timing(widest - 2e-12)
    with pytest.raises(ValueError, match=f"no long slot after a {wide} width"):
        timing(widest + 2e-12)


@pytest.mark.parametrize("width", [swing.EDGE, 0.0])
def test_short_slot_no_longer_than_an_edge_is_refused(width):
    with pytest.raises(ValueError, match="not longer than a phase edge"):
        Timing(20e-9, short_slot=1.5e-9, p3_slot=width)


@pytest.mark.parametrize("name", CHAINS)
@pytest.mark.parametrize("p1, p3", [(2e-9, 7e-9), (7e-9, 2e-9)])
def test_reads_with_unequal_short_slots_pass_the_phase_check(name, p1, p3):
    timing = Timing(20e-9, short_slot=p1, p3_slot=p3)
    kinds = CHAINS[name].kinds
    reads = chain_reads(timing, kinds, random_bits())
    check_reads(timing, kinds, reads)
    ends = {read.reader: (read.time - timing.start) % timing.period for read in reads}
    assert ends["t1"] == pytest.approx(10e-9 - swing.GAP)
    assert ends["t3"] == pytest.approx(20e-9 - swing.GAP)
    if name == "nand3":
        assert ends["t2"] == pytest.approx(10e-9 + p3)


def test_source_falls_after_p1_with_unequal_short_slots():
    timing = Timing(20e-9, short_slot=2e-9, p3_slot=7e-9)
    points = source_points(timing, [1, 0], H0, L1)
    begin = timing.cycle_start(1)
    assert level_at(points, begin + 2e-9) == pytest.approx(L1)
    assert level_at(points, begin + 2e-9 + swing.SOURCE_RAMP) == pytest.approx(H0)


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
    reads = chain_reads(timing, CHAINS["inverters"].kinds, [1, 0])
    first = {read.node: read for read in reads if read.bit == 0}
    assert [first[node].expected for node in ("y1", "y2", "y3", "y4")] == [0, 1, 0, 1]
    end_of_t2 = timing.cycle_start(1) + timing.period / 2 - timing.gap
    assert first["y1"].time == pytest.approx(end_of_t2)
    assert first["y2"].time == pytest.approx(timing.cycle_start(2) - timing.gap)


# Type sequencing

def test_type_sequencing_is_that_of_the_architecture():
    drives = {driver: {reader for reader in range(1, 5) if may_drive(driver, reader)} for driver in range(1, 5)}
    assert drives == {1: {2, 3}, 2: {3}, 3: {4, 1}, 4: {1}}


@pytest.mark.parametrize("name", CHAINS)
def test_bench_chains_follow_the_type_sequencing(name):
    kinds = CHAINS[name].kinds
    check_chain(kinds)
    types = [1] + [GATES[kind].type for kind in kinds]
    assert all(may_drive(driver, reader) for driver, reader in zip(types, types[1:]))


def test_nand3_chain_takes_its_data_from_type_1_into_type_3():
    kinds = CHAINS["nand3"].kinds
    places = [index for index, kind in enumerate(kinds) if kind == "t2"]
    assert len(places) == 2
    assert all(kinds[index - 1] == "t1" and kinds[index + 1] == "t3" for index in places)


@pytest.mark.parametrize(
    "kinds, message",
    [
        (("t3", "t2", "t3"), "type 3 output may not drive the type 2"),
        (("t3", "t1", "t2", "t1"), "type 2 output may not drive the type 1"),
        (("t3", "t1", "t2", "t2"), "type 2 output may not drive the type 2"),
        (("t3", "t3"), "type 3 output may not drive the type 3"),
    ],
)
def test_chain_against_the_type_sequencing_is_refused(kinds, message):
    with pytest.raises(ValueError, match=message):
        chain_reads(Timing(20e-9), kinds, [1, 0])


def test_nand3_reads_end_its_evaluate_and_that_of_its_reader():
    timing = Timing(20e-9)
    half = timing.period / 2
    reads = chain_reads(timing, CHAINS["nand3"].kinds, [1, 0, 1])
    for read in reads:
        if read.reader == "t2":
            offset = half + timing.short_slot
        elif read.reader == "t3":
            offset = timing.period - timing.gap
        else:
            offset = half - timing.gap
        assert (read.time - timing.start) % timing.period == pytest.approx(offset)
    first = {read.node: read for read in reads if read.bit == 0}
    assert first["y2"].time == pytest.approx(timing.cycle_start(1) + half + timing.short_slot)
    assert first["y3"].time == pytest.approx(timing.cycle_start(1) + timing.period - timing.gap)
    assert [first[node].expected for node in ("y1", "y2", "y3", "y4", "y5", "y6")] == [0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("name", CHAINS)
@pytest.mark.parametrize("period", [10e-9, 20e-9])
def test_bench_reads_pass_the_phase_check(name, period):
    timing = Timing(period)
    kinds = CHAINS[name].kinds
    check_reads(timing, kinds, chain_reads(timing, kinds, random_bits()))


def offset_in(timing, name):
    half = timing.period / 2
    return {
        "back to the end of t3": -(half - timing.gap - timing.short_slot),
        "on to the end of t4": half - timing.gap - timing.short_slot,
        "back to the end of t2": -(timing.gap + timing.short_slot),
        "a cycle late": timing.period,
        "a cycle early": -timing.period,
    }[name]


@pytest.mark.parametrize(
    "node, move, message",
    [
        # the NAND3 output, read while the NAND3 still evaluates
        ("y3", "back to the end of t3", "does not stop evaluating"),
        # the NAND3 output, read after P2 has precharged it again
        ("y3", "a cycle late", "P2 of fq_nand3_t2 rises before the read"),
        # the NAND3 input, read when the type 3 gate after it stops evaluating
        ("y2", "on to the end of t4", "does not stop evaluating"),
        # the NAND3 input, read while the NAND3 still precharges
        ("y2", "back to the end of t2", "does not stop evaluating"),
        # the NAND3 input, read before its driver formed the bit
        ("y2", "a cycle early", "read before fq_inv_t1 formed it"),
    ],
)
def test_nand3_read_at_the_wrong_slot_is_caught(node, move, message):
    timing = Timing(20e-9)
    kinds = CHAINS["nand3"].kinds
    reads = chain_reads(timing, kinds, [1, 0, 1])
    offset = offset_in(timing, move)
    moved = [replace(read, time=read.time + offset) if (read.bit, read.node) == (1, node) else read for read in reads]
    check_reads(timing, kinds, reads)
    with pytest.raises(ValueError, match=message):
        check_reads(timing, kinds, moved)


def test_read_by_the_wrong_gate_is_caught():
    timing = Timing(20e-9)
    kinds = CHAINS["nand3"].kinds
    reads = [replace(read, reader="t3") if read.node == "y2" else read for read in chain_reads(timing, kinds, [1, 0])]
    with pytest.raises(ValueError, match="y2 drives fq_nand3_t2"):
        check_reads(timing, kinds, reads)


def test_nand3_chain_deck_drives_b_and_c_at_the_lowest_1():
    netlists = swing.load_netlists(CELLS)
    timing = chain_timing(CHAINS["nand3"], CORNERS["ss"], read_short_slots(SLOTS)["ss_m40"])
    deck, reads = chain_deck(CORNERS["ss"], -40, netlists, CHAINS["nand3"], timing, (1, 0), H0, L1, 1e-15)
    lines = deck.text.splitlines()
    assert f"Vside side 0 {L1:g}" in lines
    assert "Xg3 y2 side side p2 p3 y3 vdd 0 fq_nand3_t2" in lines
    assert "Xg6 y5 side side p2 p3 y6 vdd 0 fq_nand3_t2" in lines
    assert "Xg7 y6 p3 p4 y7 vdd 0 fq_inv_t3" in lines
    assert deck.name == "chain_nand3_ss_m40" and len(reads) == 2 * 6


def test_inverter_chain_deck_has_no_side_source():
    netlists = swing.load_netlists(CELLS)
    timing = chain_timing(CHAINS["inverters"], CORNERS["tt"], read_short_slots(SLOTS)["tt_25"])
    deck, reads = chain_deck(CORNERS["tt"], 25, netlists, CHAINS["inverters"], timing, (1, 0), H0, L1, 1e-15)
    assert "Vside" not in deck.text and "Xg5 y4 p3 p4 y5 vdd 0 fq_inv_t3" in deck.text.splitlines()
    assert deck.name == "chain_tt_25" and len(reads) == 2 * 4


def test_instance_with_the_wrong_number_of_inputs_is_refused():
    phases = {phase: phase.lower() for phase in swing.PHASES}
    with pytest.raises(ValueError, match="takes 3 inputs"):
        instance("g", GATES["t2"], ("a",), "y", phases)


# Netlists

def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(NetlistError, match="netlist of fq_inv_t1 not found"):
        load_netlist(tmp_path, GATES["t1"])


def test_wrong_port_order_fails(tmp_path):
    (tmp_path / "fq_inv_t1.spice").write_text(".subckt fq_inv_t1 A P2 P1 Y VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match="expected A P1 P2 Y VDD VSS"):
        load_netlist(tmp_path, GATES["t1"])


def test_nand3_with_its_phases_swapped_fails(tmp_path):
    (tmp_path / "fq_nand3_t2.spice").write_text(".subckt fq_nand3_t2 A B C P3 P2 Y VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match="expected A B C P2 P3 Y VDD VSS"):
        load_netlist(tmp_path, GATES["t2"])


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
    code = swing.main(
        ["--netlist-dir", str(tmp_path), "--out", str(tmp_path / "out.md"), "--config", str(CONFIG), "--slots", str(SLOTS)]
    )
    assert code == 2
    assert "netlist of fq_inv_t1 not found" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_failed_runs_are_reported_as_failed(tmp_path, monkeypatch):
    def failing(decks, workdir, workers):
        return [Outcome(deck.name, Path(workdir) / deck.name, error=f"{deck.name}: broken") for deck in decks]

    monkeypatch.setattr(swing, "run_decks", failing)
    out = tmp_path / "out.md"
    code = swing.main(
        ["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path), "--config", str(CONFIG)]
        + ["--slots", str(SLOTS)]
    )
    text = out.read_text()
    assert code == 1
    for heading in ("## Shift chain", "## Chain with fq_nand3_t2"):
        rows = [line for line in section(text, heading) if line.startswith(("| tt |", "| ss |"))]
        assert len(rows) == 6 and all(line.endswith("| failed | failed | failed | failed | failed |") for line in rows)
    nand3_section = section(text, "## Evaluate time of fq_nand3_t2")
    nand3_rows = [line for line in nand3_section if line.startswith(("| tt |", "| ss |"))]
    assert len(nand3_rows) == 12 and all(line.split(" | ")[5] == "failed" for line in nand3_rows)
    assert "chain_ss_m40: broken" in text and "chain_nand3_ss_m40: broken" in text
    assert "evaluate_t2_ss_m40_measured: not run, its chain run failed" in text


def passing_runs(decks, workdir, workers):
    # Every chain read at its right level, every other figure plausible
    bits = random_bits()
    outcomes = []
    for deck in decks:
        figures = {}
        for figure in deck.figures:
            if figure.startswith("y"):
                node, bit = figure.split("_")
                expected = bits[int(bit)] if int(node[1:]) % 2 == 0 else 1 - bits[int(bit)]
                figures[figure] = 0.60 if expected else 0.0
            elif figure.startswith("q"):
                figures[figure] = -1e-16
            else:
                figures[figure] = {"vpre": 0.7, "tev": 1e-9}[figure]
        outcomes.append(Outcome(deck.name, Path(workdir) / deck.name, figures=figures))
    return outcomes


def run_with(tmp_path, monkeypatch, slots):
    monkeypatch.setattr(swing, "run_decks", passing_runs)
    out = tmp_path / "out.md"
    code = swing.main(
        ["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path), "--config", str(CONFIG)]
        + ["--slots", str(slots)]
    )
    return code, out.read_text()


def test_bench_with_every_long_slot_left_passes(tmp_path, monkeypatch):
    code, text = run_with(tmp_path, monkeypatch, SLOTS)
    assert code == 0 and "## Runs that failed" not in text
    rows = [line for line in section(text, "## Short slots") if line.startswith(("| tt |", "| ss |"))]
    assert len(rows) == 12 and all(line.endswith("| yes |") for line in rows)
    assert "| ss | -40 | nand3 | 28 | 2.10 | 11.50 | 15.66 | 6.26 | yes |" in rows
    assert "| ss | -40 | inverters | 50 | 2.10 | 1.20 | 7.80 | 8.70 | yes |" in rows
    assert "sizing sweep" in section(text, "# Swing bench results")[1]


def test_point_without_a_long_slot_fails_and_is_not_run(tmp_path, monkeypatch):
    code, text = run_with(tmp_path, monkeypatch, SLOT_CASES / "no_long_slot.toml")
    assert code == 1
    slot_rows = [line for line in section(text, "## Short slots") if line.startswith(("| tt |", "| ss |"))]
    assert "| ss | -40 | nand3 | 28 | 2.10 | 17.71 | 15.66 | 0.05 | not run |" in slot_rows
    assert sum(line.endswith("| not run |") for line in slot_rows) == 1
    chain = [line for line in section(text, "## Chain with fq_nand3_t2") if line.startswith("| ss | 1.08 | -40 |")]
    assert chain == ["| ss | 1.08 | -40 | 28 | 144 | not run | not run | not run | not run | not run |"]
    shift = [line for line in section(text, "## Shift chain") if line.startswith("| ss | 1.08 | -40 |")]
    assert shift[0].endswith("| 0 | 0.600 | 0.000 | 60 | none |")
    failures = section(text, "## Runs that failed")
    assert [line for line in failures if line] == [
        "- chain_nand3_ss_m40: not run, a period of 35.7143 ns leaves no long slot after a P3 width of 17.71 ns",
        "- evaluate_t2_ss_m40_measured: not run, its chain was not run",
    ]


# Simulation

def test_precharge_on_schematic_and_extracted_netlists(tmp_path):
    netlists = swing.load_netlists(CELLS)
    corner = CORNERS["tt"]
    schematic = run_deck(swing.precharge_deck(GATES["t1"], corner, netlists, H0, 1e-15, swing.SHORT_SLOT), tmp_path)

    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "fq_inv_t1.spice").write_text(EXTRACTED_T1)
    netlists["t1"] = load_netlist(tmp_path / "extracted", GATES["t1"])
    extracted = run_deck(
        swing.precharge_deck(GATES["t1"], corner, netlists, H0, 1e-15, swing.SHORT_SLOT), tmp_path / "runs"
    )

    assert 0.6 < schematic["vpre"] < 0.85
    assert extracted["vpre"] == pytest.approx(schematic["vpre"], abs=0.03)


def test_nand3_evaluate_follows_its_input_level(tmp_path):
    netlists = swing.load_netlists(CELLS)
    corner = CORNERS["tt"]
    stated = run_deck(nand3_evaluate_deck(corner, 25, netlists, "stated", L1, L1, H0, 1e-15), tmp_path)
    higher = run_deck(nand3_evaluate_deck(corner, 25, netlists, "higher", 0.6, L1, H0, 1e-15), tmp_path)
    assert 0 < higher["tev"] < stated["tev"] < swing.EVALUATE_WINDOW
