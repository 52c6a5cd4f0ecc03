import re
from dataclasses import replace
from pathlib import Path

import pytest

from flank_quad import swing
from flank_quad.ngspice import Outcome, run_deck
from flank_quad.swing import (
    CHAINS,
    CORNERS,
    GATES,
    ClockError,
    Clock,
    NetlistError,
    PhaseError,
    Read,
    SlotError,
    Timing,
    capacitances,
    chain_cycles,
    chain_deck,
    chain_reads,
    check_chain,
    check_reads,
    instance,
    is_wrong,
    judge_chain,
    load_netlist,
    lowest_high_read_by,
    may_drive,
    measure_phases_chain,
    nand3_evaluate_deck,
    phases_chain_deck,
    precharge_width,
    random_bits,
    read_block_clocks,
    read_short_slots,
    shift_timing,
    simulated_phases,
    source_points,
)

CELLS = Path(__file__).resolve().parents[1] / "cells"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "fq.toml"
SLOT_CASES = Path(__file__).resolve().parent / "cases" / "swing"
SLOTS = SLOT_CASES / "short_slots.toml"
CLOCKS = SLOT_CASES / "block_clocks.toml"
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


def test_shift_chain_takes_the_register_widths_at_the_rated_clock():
    slots = swing.ShortSlots(w1=1.6e-9, w3=4.2e-9, w3_register=1.2e-9, nand3_mhz=80.0)
    register = shift_timing(CORNERS["tt"], slots)
    assert (register.period, register.short_slot, register.p3_slot) == pytest.approx((10e-9, 1.6e-9, 1.2e-9))


def settings_for(clocks=CLOCKS):
    return swing.Settings(
        netlist_dir=CELLS, highest_0=H0, lowest_1=L1, slots=read_short_slots(SLOTS), slots_path=SLOTS,
        clocks=read_block_clocks(clocks), clocks_path=clocks,
    )


@pytest.mark.parametrize("corner, temp, mhz", [("ss", -40, 15.0), ("tt", 125, 50.0), ("ss", 25, 27.0)])
def test_nand3_chain_runs_at_the_block_clock_of_its_point(corner, temp, mhz):
    settings = settings_for()
    assert swing.chain_mhz(settings, CHAINS["nand3"], CORNERS[corner], temp) == mhz
    assert swing.chain_mhz(settings, CHAINS["inverters"], CORNERS[corner], temp) == swing.CHAIN_MHZ[corner]


# Block clocks

def test_block_clocks_are_read_for_every_point():
    clocks = read_block_clocks(CLOCKS)
    assert clocks == {"tt_m40": 35.0, "tt_25": 45.0, "tt_125": 50.0, "ss_m40": 15.0, "ss_25": 27.0, "ss_125": 40.0}


@pytest.mark.parametrize(
    "case, message",
    [
        ("clocks_missing_point.toml", r"no table \[ss_25\]"),
        ("clocks_missing_key.toml", r"\[tt_125\] has no mhz"),
        ("clocks_text.toml", r"\[ss_m40\] mhz is not a number: '15.0'"),
        ("clocks_nan.toml", r"\[tt_25\] mhz is not a number: nan"),
        ("clocks_zero.toml", r"\[ss_125\] mhz must be positive, got 0"),
        ("clocks_garbled.toml", "not valid TOML"),
    ],
)
def test_garbled_block_clock_file_fails(case, message):
    with pytest.raises(ClockError, match=message):
        read_block_clocks(SLOT_CASES / case)


def test_missing_block_clock_file_fails(tmp_path):
    with pytest.raises(ClockError, match="block clock file not found"):
        read_block_clocks(tmp_path / "block_clocks.toml")


def test_clock_of_true_is_not_a_number(tmp_path):
    text = CLOCKS.read_text().replace("mhz = 45.0", "mhz = true")
    (tmp_path / "block_clocks.toml").write_text(text)
    with pytest.raises(ClockError, match=r"\[tt_25\] mhz is not a number: True"):
        read_block_clocks(tmp_path / "block_clocks.toml")


def test_main_reports_a_missing_block_clock_file(tmp_path, capsys):
    out = tmp_path / "out.md"
    code = swing.main(
        ["--netlist-dir", str(CELLS), "--out", str(out), "--config", str(CONFIG), "--slots", str(SLOTS)]
        + ["--clocks", str(tmp_path / "block_clocks.toml")]
    )
    assert code == 2
    assert "block clock file not found" in capsys.readouterr().err
    assert not out.exists()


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


def test_nand3_chain_deck_runs_on_the_phase_cells():
    netlists = swing.load_netlists(CELLS)
    clock = Clock(1e-6 / 15.0)
    deck, stop = phases_chain_deck("chain_nand3_ss_m40_bits00_01", CORNERS["ss"], -40, netlists, clock, (1, 0), H0, L1, 1e-15)
    lines = deck.text.splitlines()
    assert f"Vside side 0 {L1:g}" in lines
    assert "Xg3 y2 side side p2 p3 y3 vdd 0 fq_nand3_t2" in lines
    assert "Xg6 y5 side side p2 p3 y6 vdd 0 fq_nand3_t2" in lines
    assert "Xg7 y6 p3 p4 y7 vdd 0 fq_inv_t3" in lines
    assert f"Vref ref 0 {L1:g}" in lines
    assert "Xsource clk ref ss1 ss2 vdd 0 fq_ss" in lines
    assert "Xgenerator ss1 ss2 p1 p2 p3 p4 vdd 0 fq_cs_x1" in lines
    assert all(f"C{phase} {phase} 0 4.000000e-14" in lines for phase in ("p1", "p2", "p3", "p4"))
    assert "Vclk clk 0 pulse(0 1.08 1.000000e-09 5.000000e-11 5.000000e-11 3.328333e-08 6.666667e-08)" in lines
    nodeset = next(line for line in lines if line.startswith(".nodeset"))
    assert "v(p4)=1.08" in nodeset and "v(xsource.slot_low)=1.08 v(xsource.slot_high)=0" in nodeset
    assert "v(xsource.first_node)=1.08 v(xsource.third_node)=1.08" in nodeset
    assert f"tran 1.000e-12 {stop:.6e} 0 5.000e-12" in lines
    assert "wrdata wave.txt v(p1) v(p2) v(p3) v(p4) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6)" in lines
    assert "save v(p1) v(p2) v(p3) v(p4) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6)" in lines
    assert ".subckt fq_ss CLK REF SS1 SS2 VDD VSS" in deck.text
    assert deck.name == "chain_nand3_ss_m40_bits00_01" and deck.figures == ()
    assert stop == clock.stop(chain_cycles(CHAINS["nand3"].kinds, (1, 0)))


def test_source_of_the_nand3_chain_moves_while_clk_is_high():
    clock = Clock(1e-6 / 40.0)
    points = source_points(clock, [1, 0], H0, L1)
    assert level_at(points, clock.rise(0) + swing.SOURCE_DELAY) == pytest.approx(H0)
    assert level_at(points, clock.rise(0) + swing.SOURCE_DELAY + swing.SOURCE_RAMP) == pytest.approx(L1)
    assert level_at(points, clock.rise(1) + clock.period / 4) == pytest.approx(L1)
    assert level_at(points, clock.rise(1) + clock.period / 4 + swing.SOURCE_RAMP) == pytest.approx(H0)
    assert clock.rise(0) == pytest.approx(swing.START + swing.EDGE / 2 + swing.WARMUP_CYCLES * clock.period)


def test_clock_too_fast_for_the_bench_source_is_refused():
    shortest = 4 * (swing.SOURCE_DELAY + swing.SOURCE_RAMP)
    Clock(shortest + 2e-12)
    with pytest.raises(ValueError, match="no time to settle"):
        Clock(shortest - 2e-12)


def test_inverter_chain_deck_has_no_side_source():
    netlists = swing.load_netlists(CELLS)
    timing = shift_timing(CORNERS["tt"], read_short_slots(SLOTS)["tt_25"])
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
    netlists = swing.load_netlists(CELLS)
    assert ".subckt fq_ss CLK REF" in netlists["fq_ss"] and ".subckt fq_cs_x1" in netlists["fq_cs_x1"]


def test_phase_source_without_ref_fails(tmp_path):
    (tmp_path / "fq_ss.spice").write_text(".subckt fq_ss CLK SS1 SS2 VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match="expected CLK REF SS1 SS2 VDD VSS"):
        swing.load_phase_cell(tmp_path, "fq_ss")


def test_phase_source_without_a_guessed_net_fails(tmp_path):
    text = (CELLS / "fq_ss" / "fq_ss.spice").read_text().replace("slot_high", "latch_high")
    (tmp_path / "fq_ss.spice").write_text(text)
    with pytest.raises(NetlistError, match="no net slot_high in fq_ss"):
        swing.load_phase_cell(tmp_path, "fq_ss")


def test_main_reports_a_missing_netlist(tmp_path, capsys):
    code = swing.main(
        ["--netlist-dir", str(tmp_path), "--out", str(tmp_path / "out.md"), "--config", str(CONFIG), "--slots", str(SLOTS)]
        + ["--clocks", str(CLOCKS)]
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
        + ["--slots", str(SLOTS), "--clocks", str(CLOCKS)]
    )
    text = out.read_text()
    assert code == 1
    for heading in ("## Shift chain", "## Chain with fq_nand3_t2"):
        rows = [line for line in section(text, heading) if line.startswith(("| tt |", "| ss |"))]
        assert len(rows) == 6 and all(line.endswith("| failed | failed | failed | failed | failed |") for line in rows)
    nand3_section = section(text, "## Evaluate time of fq_nand3_t2")
    nand3_rows = [line for line in nand3_section if line.startswith(("| tt |", "| ss |"))]
    assert len(nand3_rows) == 12 and all(line.split(" | ")[5] == "failed" for line in nand3_rows)
    assert "chain_ss_m40: broken" in text and "chain_nand3_ss_m40_bits04_07: broken" in text
    assert "evaluate_t2_ss_m40_measured: not run, its chain run failed" in text
    phase_rows = [line for line in section(text, "## Phases of the chain with fq_nand3_t2") if line.startswith("| ss |")]
    assert phase_rows[0] == "| ss | -40 | 15 | failed | failed | failed | failed |"


def passing_runs(decks, workdir, workers):
    # Every chain read at its right level, every other figure plausible
    bits = random_bits()
    outcomes = []
    for deck in decks:
        if deck.name.startswith("chain_nand3_"):
            write_wave(Path(workdir) / deck.name, chain_wave(deck, bits))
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


def run_with(tmp_path, monkeypatch, slots, clocks=CLOCKS):
    monkeypatch.setattr(swing, "run_decks", passing_runs)
    out = tmp_path / "out.md"
    code = swing.main(
        ["--netlist-dir", str(CELLS), "--out", str(out), "--work", str(tmp_path), "--config", str(CONFIG)]
        + ["--slots", str(slots), "--clocks", str(clocks)]
    )
    return code, out.read_text()


def rows_of(text, heading, start=("| tt |", "| ss |")):
    return [line for line in section(text, heading) if line.startswith(start)]


def test_bench_with_every_long_slot_left_passes(tmp_path, monkeypatch):
    code, text = run_with(tmp_path, monkeypatch, SLOTS)
    assert code == 0 and "## Runs that failed" not in text
    rows = rows_of(text, "## Short slots of the shift chain")
    assert len(rows) == 6 and all(line.endswith("| yes |") for line in rows)
    assert "| ss | -40 | 50 | 2.10 | 1.20 | 7.80 | 8.70 | yes |" in rows
    assert "sizing sweep" in section(text, "# Swing bench results")[1]
    assert "block clocks" in section(text, "# Swing bench results")[1]

    # The slots of the synthetic phases at 15 MHz, a period of 66.67 ns
    phases = rows_of(text, "## Phases of the chain with fq_nand3_t2")
    assert len(phases) == 6 and "| ss | -40 | 15 | 2.60 | 30.63 | 5.40 | 27.53 |" in phases
    chain = rows_of(text, "## Chain with fq_nand3_t2")
    assert "| ss | 1.08 | -40 | 15 | 48 | 0 | 0.600 | 0.000 | 60 | none |" in chain
    assert "| tt | 1.2 | 125 | 50 | 48 | 0 | 0.600 | 0.000 | 60 | none |" in chain


def test_point_without_a_long_slot_fails_and_is_not_run(tmp_path, monkeypatch):
    code, text = run_with(tmp_path, monkeypatch, SLOT_CASES / "no_long_slot.toml")
    assert code == 1
    slot_rows = rows_of(text, "## Short slots of the shift chain")
    assert "| ss | -40 | 50 | 2.10 | 9.86 | 7.80 | 0.04 | not run |" in slot_rows
    assert sum(line.endswith("| not run |") for line in slot_rows) == 1
    shift = rows_of(text, "## Shift chain", "| ss | 1.08 | -40 |")
    assert shift == ["| ss | 1.08 | -40 | 50 | 96 | not run | not run | not run | not run | not run |"]
    chain = rows_of(text, "## Chain with fq_nand3_t2", "| ss | 1.08 | -40 |")
    assert chain[0].endswith("| 0 | 0.600 | 0.000 | 60 | none |")
    failures = section(text, "## Runs that failed")
    assert [line for line in failures if line] == [
        "- chain_ss_m40: not run, a period of 20 ns leaves no long slot after a P3 width of 9.86 ns",
    ]


def test_block_clock_too_fast_for_the_source_fails_and_is_not_run(tmp_path, monkeypatch):
    clocks = tmp_path / "block_clocks.toml"
    clocks.write_text(CLOCKS.read_text().replace("mhz = 50.0", "mhz = 200.0"))
    code, text = run_with(tmp_path, monkeypatch, SLOTS, clocks)
    assert code == 1
    assert rows_of(text, "## Phases of the chain with fq_nand3_t2", "| tt | 125 |") == [
        "| tt | 125 | 200 | not run | not run | not run | not run |"
    ]
    chain = rows_of(text, "## Chain with fq_nand3_t2", "| tt | 1.2 | 125 |")
    assert chain == ["| tt | 1.2 | 125 | 200 | 48 | not run | not run | not run | not run | not run |"]
    failures = [line for line in section(text, "## Runs that failed") if line]
    assert failures == [
        "- chain_nand3_tt_125: not run, a clock period of 5 ns leaves the bench source no time to settle, "
        "it needs more than 6 ns",
        "- evaluate_t2_tt_125_measured: not run, its chain was not run",
    ]


# Phases of the chain with fq_nand3_t2
#
# The synthetic waveforms put each phase edge, a 50 ps ramp, at a fixed
# offset from the CLK edge of its half unless a test moves it.

def nominal_windows(clock, cycle):
    rise = clock.rise(cycle)
    low = rise + clock.period / 2
    return {
        "P1": (rise + 0.4e-9, rise + 3.0e-9),
        "P2": (rise + 0.3e-9, low + 0.3e-9),
        "P3": (low + 0.6e-9, low + 6.0e-9),
        "P4": (low + 0.5e-9, clock.rise(cycle + 1) + 0.2e-9),
    }


def phase_windows_for(clock, cycles, moved=None):
    windows = {phase: [] for phase in swing.PHASES}
    for cycle in range(cycles + 1):
        for phase, window in nominal_windows(clock, cycle).items():
            windows[phase].append(window)
    for (phase, cycle), window in (moved or {}).items():
        windows[phase][cycle] = window
    return windows


def pulse_columns(windows, vdd):
    columns = {}
    for phase, pulses in windows.items():
        points = [(0.0, 0.0)]
        for rise, fall in sorted(window for window in pulses if window is not None):
            points += [(rise - 25e-12, 0.0), (rise + 25e-12, vdd), (fall - 25e-12, vdd), (fall + 25e-12, 0.0)]
        columns[f"v({phase.lower()})"] = points
    return columns


def make_wave(columns, nodes, end):
    times = sorted({time for points in columns.values() for time, _ in points} | {end})
    wave = {"time": times}
    for key, points in columns.items():
        wave[key] = [level_at(points, time) for time in times]
    for key, function in nodes.items():
        wave[key] = [function(time) for time in times]
    return wave


def ramp_nodes(kinds):
    # Each node reads as its own time in units of 100 ns, so a read shows when it was taken
    return {f"v(y{position})": (lambda time: time * 1e7) for position in range(1, len(kinds))}


def nearest(marks):
    def level(time):
        return min(marks, key=lambda mark: abs(mark[0] - time))[1]

    return level


def chain_wave(deck, bits):
    # The deck's own bits, with its lead bit, from the range in its name
    period = float(re.search(r"^Vclk .* (\S+)\)$", deck.text, re.MULTILINE).group(1))
    vdd = CORNERS[deck.name.split("_")[2]].vdd
    first, last = (int(number) for number in re.search(r"_bits(\d+)_(\d+)$", deck.name).groups())
    bits = bits[max(0, first - swing.LEAD_BITS):last + 1]
    clock = Clock(period)
    kinds = CHAINS["nand3"].kinds
    cycles = chain_cycles(kinds, bits)
    columns = pulse_columns(phase_windows_for(clock, cycles), vdd)
    end = clock.stop(cycles) + 1e-9
    phases = simulated_phases(make_wave(columns, {}, end), clock, cycles, vdd / 2)
    nodes = {}
    for position in range(1, len(kinds)):
        reads = [read for read in chain_reads(phases, kinds, bits) if read.node == f"y{position}"]
        nodes[f"v(y{position})"] = nearest([(read.time, 0.60 if read.expected else 0.0) for read in reads])
    return make_wave(columns, nodes, end)


def write_wave(folder, wave):
    folder.mkdir(parents=True, exist_ok=True)
    keys = list(wave)
    rows = [" ".join(keys)]
    rows += [" ".join(f"{wave[key][index]:.12e}" for key in keys) for index in range(len(wave["time"]))]
    (folder / swing.WAVE_FILE).write_text("\n".join(rows) + "\n")


def synthetic_run(moved=None, bits=(1, 0), mhz=40.0, drop=()):
    clock = Clock(1e-6 / mhz)
    kinds = CHAINS["nand3"].kinds
    cycles = chain_cycles(kinds, bits)
    columns = pulse_columns(phase_windows_for(clock, cycles, moved), 1.2)
    for key in drop:
        del columns[key]
    return clock, make_wave(columns, ramp_nodes(kinds), clock.stop(cycles) + 1e-9)


@pytest.mark.parametrize("offsets", [(4.0e-9, 7.0e-9), (7.0e-9, 4.0e-9)])
def test_reads_follow_the_simulated_phase_edges(offsets):
    # P3 and P4 fall at two different times in cycles 1 and 2, in either order,
    # and P4 still falls before P2 rises
    clock = Clock(1e-6 / 40.0)
    moved = {}
    for cycle, offset in zip((1, 2), offsets):
        low = clock.rise(cycle) + clock.period / 2
        moved[("P3", cycle)] = (low + 0.6e-9, low + offset)
        moved[("P4", cycle)] = (low + 0.5e-9, clock.rise(cycle + 1) + offset / 40)
    _, wave = synthetic_run(moved)
    _, reads, figures = measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0))
    by_key = {(read.bit, read.node): read for read in reads}
    for bit, cycle, offset in ((0, 1, offsets[0]), (1, 2, offsets[1])):
        nand3 = by_key[(bit, "y2")]
        after = by_key[(bit, "y3")]
        assert nand3.reader == "t2" and after.reader == "t3"
        assert nand3.time == pytest.approx(moved[("P3", cycle)][1], abs=1e-15)
        assert after.time == pytest.approx(moved[("P4", cycle)][1], abs=1e-15)
        assert figures[nand3.figure] == pytest.approx(nand3.time * 1e7, abs=1e-9)
        assert figures[after.figure] == pytest.approx(after.time * 1e7, abs=1e-9)
    assert by_key[(0, "y2")].time - by_key[(1, "y2")].time == pytest.approx(
        offsets[0] - offsets[1] - clock.period, abs=1e-15
    )


def test_nominal_phases_give_the_reader_ends():
    clock, wave = synthetic_run()
    phases, reads, _ = measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0))
    for read in reads:
        windows = phases.windows[GATES[read.reader].control]
        assert any(read.time == fall for _, fall in windows)
    assert [len(phases.windows[phase]) for phase in swing.PHASES] == [4, 4, 4, 4]


@pytest.mark.parametrize(
    "case, message",
    [
        ("no P3 fall", "P3 does not fall within a period of its rise"),
        ("no P2 pulse", "P2 rises 0 times while CLK is high in cycle 1"),
        ("no P3 column", r"no column v\(p3\)"),
    ],
)
def test_phase_edge_missing_from_the_run_fails(case, message):
    clock = Clock(1e-6 / 40.0)
    cycles = chain_cycles(CHAINS["nand3"].kinds, (1, 0))
    last = clock.rise(cycles - 1) + clock.period / 2
    moved, drop = {}, ()
    if case == "no P3 fall":
        # P3 of the last cycle still high when the run ends
        moved = {("P3", cycles - 1): (last + 0.6e-9, clock.stop(cycles) + 5e-9)}
    elif case == "no P2 pulse":
        moved = {("P2", 1): None}
    else:
        drop = ("v(p3)",)
    _, wave = synthetic_run(moved, drop=drop)
    with pytest.raises(PhaseError, match=message):
        measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0))


def test_stray_phase_edge_fails():
    clock = Clock(1e-6 / 40.0)
    rise = clock.rise(1)
    windows = phase_windows_for(clock, chain_cycles(CHAINS["nand3"].kinds, (1, 0)))
    windows["P4"].append((rise + 5e-9, rise + 6e-9))
    wave = make_wave(pulse_columns(windows, 1.2), ramp_nodes(CHAINS["nand3"].kinds), clock.stop(4) + 1e-9)
    with pytest.raises(PhaseError, match=f"P4 also rises at {(rise + 5e-9) * 1e9:.3f} ns"):
        measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0))


def test_phase_rising_twice_in_its_half_fails():
    clock = Clock(1e-6 / 40.0)
    rise = clock.rise(2)
    windows = phase_windows_for(clock, chain_cycles(CHAINS["nand3"].kinds, (1, 0)))
    windows["P1"][2] = (rise + 0.4e-9, rise + 1.5e-9)
    windows["P1"].append((rise + 2.0e-9, rise + 3.0e-9))
    wave = make_wave(pulse_columns(windows, 1.2), ramp_nodes(CHAINS["nand3"].kinds), clock.stop(4) + 1e-9)
    with pytest.raises(PhaseError, match="P1 rises 2 times while CLK is high in cycle 2"):
        measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0))


def test_p4_falling_after_the_source_moves_is_caught_by_the_read_check():
    # The first fq_inv_t3 would still evaluate bit 0 while the source ramps to bit 1
    clock = Clock(1e-6 / 40.0)
    low = clock.rise(0) + clock.period / 2
    late = clock.rise(1) + swing.SOURCE_DELAY + 0.2e-9
    _, wave = synthetic_run({("P4", 0): (low + 0.5e-9, late)})
    with pytest.raises(ValueError, match="bit 0: fq_inv_t3 does not evaluate once while the source holds it"):
        measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0))


def test_read_outside_the_waveform_fails():
    with pytest.raises(PhaseError, match="no waveform at"):
        swing.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


def test_nand3_chain_spans_two_cycles_past_its_last_bit():
    assert chain_cycles(CHAINS["nand3"].kinds, random_bits()) == len(random_bits()) + 2


@pytest.mark.parametrize("mhz", [15.0, 27.0, 35.0, 50.0])
def test_decks_read_every_bit_once_within_their_span(mhz):
    clock = Clock(1e-6 / mhz)
    kinds = CHAINS["nand3"].kinds
    parts = swing.deck_parts(24, clock, kinds)
    assert [part.first for part in parts] == [0] + [part.end for part in parts[:-1]] and parts[-1].end == 24
    assert all(part.start == max(0, part.first - swing.LEAD_BITS) for part in parts)
    spans = [clock.stop(chain_cycles(kinds, [0] * (part.end - part.start))) for part in parts]
    assert max(spans) <= swing.DECK_SPAN
    assert max(part.end - part.first for part in parts) - min(part.end - part.first for part in parts) <= 1


def test_clock_at_15_mhz_takes_six_decks_of_four_bits():
    parts = swing.deck_parts(24, Clock(1e-6 / 15.0), CHAINS["nand3"].kinds)
    assert [(part.start, part.first, part.end) for part in parts] == [
        (0, 0, 4), (3, 4, 8), (7, 8, 12), (11, 12, 16), (15, 16, 20), (19, 20, 24)
    ]
    assert [part.label for part in parts][:2] == ["bits00_03", "bits04_07"]


def test_clock_too_slow_for_one_bit_in_a_deck_is_refused():
    # Two cycles of the chain, one lead bit and one read bit, and a warm-up cycle
    kinds = CHAINS["nand3"].kinds
    fits = (swing.DECK_SPAN - swing.START - swing.EDGE / 2) / (4 + swing.WARMUP_CYCLES + 0.5)
    swing.deck_parts(24, Clock(fits - 1e-12), kinds)
    with pytest.raises(ValueError, match="fits no read bit into a deck"):
        swing.deck_parts(24, Clock(fits + 1e-12), kinds)


@pytest.mark.parametrize("second", [(1, 2, 3), (0, 1, 2)])
def test_decks_must_read_every_bit_once(tmp_path, second):
    # Three bits over two decks, the second reading bit 2 or, wrongly, bit 1 again
    bits = (1, 0, 1)
    clock = Clock(1e-6 / 40.0)
    parts = [swing.Part(0, 0, 2), swing.Part(*second)]
    outcomes = []
    for index, part in enumerate(parts):
        folder = tmp_path / f"deck{index}"
        write_wave(folder, synthetic_run(bits=bits[part.start:part.end])[1])
        outcomes.append(Outcome(folder.name, folder, figures={}))
    run = swing.ChainRun(CHAINS["nand3"], (), clock=clock, parts=tuple((part, 0.0) for part in parts))
    if second[2] == 3:
        reads, figures, _ = swing.measure_parts(run, outcomes, CORNERS["tt"], bits)
        assert sorted({read.bit for read in reads}) == [0, 1, 2] and len(figures) == 18
    else:
        with pytest.raises(PhaseError, match="the decks read 12 values, not 18"):
            swing.measure_parts(run, outcomes, CORNERS["tt"], bits)


def test_lead_bit_is_run_but_not_read():
    clock, wave = synthetic_run(bits=(1, 0, 0))
    _, reads, figures = measure_phases_chain(wave, clock, CORNERS["tt"], (1, 0, 0), lead=1, offset=7)
    assert sorted({read.bit for read in reads}) == [8, 9] and len(reads) == 2 * 6
    assert sorted(figures) == sorted(read.figure for read in reads) and "y2_08" in figures
    # Bit 1 of the deck, a 0, is bit 8 of the chain and reads as a 1 on y1
    assert {read.node: read.expected for read in reads if read.bit == 8}["y1"] == 1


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
