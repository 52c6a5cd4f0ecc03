import pytest

from conftest import CASES, ROOT
from flank_quad import crosscheck as cc
from flank_quad.liberty import LibertyError


@pytest.mark.parametrize("simulated, ok", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_delay_tolerance_just_past_each_side(simulated, ok):
    assert cc.within(1.0, simulated, 0.15) is ok


@pytest.mark.parametrize("simulated, ok", [(1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False)])
def test_capacitance_factor_just_past_each_side(simulated, ok):
    assert cc.within_factor(1.0, simulated, 1.35) is ok


@pytest.mark.parametrize("liberty, simulated", [(0.0, 1.0), (1.0, 0.0), (-1.0, -1.0)])
def test_zero_or_negative_never_passes(liberty, simulated):
    assert not cc.within(liberty, simulated, 0.15)
    assert not cc.within_factor(liberty, simulated, 1.35)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cc.CrossCheckError, match="extracted netlist not found"):
        cc.checks(tmp_path, CASES / "crosscheck" / "fq_tt.lib")


def test_liberty_without_the_nand_fails(tmp_path):
    with pytest.raises(LibertyError):
        cc.checks(tmp_path, CASES / "liberty" / "sample_tt.lib")


def test_truncated_liberty_fails(tmp_path):
    with pytest.raises(LibertyError):
        cc.checks(tmp_path, CASES / "liberty" / "truncated.lib")


def test_report_marks_a_failure():
    results = [cc.Comparison("a", 1.0, 2.0, "ns", "within 15%", False), cc.Comparison("b", 1.0, 1.0, "ns", "within 15%", True)]
    text = cc.report(results)
    assert "| a | 1 ns | 2 ns | within 15% | FAIL |" in text
    assert "| b | 1 ns | 1 ns | within 15% | pass |" in text


NAME = "fq_inv_t1 A capacitance, tt"


def capacitance(simulated_ff, liberty_ff=2.13, name=NAME):
    ok = cc.within_factor(liberty_ff * 1e-3, simulated_ff * 1e-3, cc.CAPACITANCE_FACTOR)
    return cc.Comparison(name, liberty_ff * 1e-3, simulated_ff * 1e-15, "pF", "within a factor of 1.35", ok)


def test_listed_miss_is_printed_and_does_not_fail():
    results = [capacitance(3.08), cc.Comparison("c", 1.0, 2.0, "ns", "within 15%", False)]
    text = cc.report(results)
    assert f"| {NAME} | 0.00213 pF | 0.00308 pF | within a factor of 1.35 | listed miss |" in text
    assert f"- {NAME}: {cc.LISTED_MISSES[NAME].reason} Excused only with the second simulation over Liberty " \
           "from 1.35 to 1.55, both positive." in text
    assert cc.unlisted_failures(results) == ["c"]


@pytest.mark.parametrize("simulated, verdict", [
    (2.13 * 1.551, "FAIL, outside its band"),
    (2.13 * 1.549, "listed miss"),
    (0.0, "FAIL, outside its band"),
    (-3.08, "FAIL, outside its band"),
    (308.0, "FAIL, outside its band"),
    (2.13 / 1.45, "FAIL, outside its band"),
    (2.13 * 1.2, "FAIL, listed but passes"),
])
def test_listed_miss_holds_only_inside_its_band(simulated, verdict):
    assert cc.verdict(capacitance(simulated)) == verdict
    assert (cc.unlisted_failures([capacitance(simulated)]) == []) is (verdict == "listed miss")


def test_listed_miss_with_a_negative_liberty_figure_fails():
    result = cc.Comparison(NAME, -2.13e-3, -3.08e-15, "pF", "within a factor of 1.35", False)
    assert cc.verdict(result) == "FAIL, outside its band"


def test_listed_constraint_trial_is_no_ratio_and_fails():
    name = "fq_inv_t1 A setup to P2 fall, tt, at 0.5 x its value"
    misses = {name: cc.ListedMiss("a trial", 0.5, 2.0)}
    result = cc.Comparison(name, 0.4, 0.9, "ns", "Y reads the wrong value", False)
    assert cc.verdict(result, misses) == "FAIL, outside its band"


def test_listed_comparison_that_is_not_run_fails():
    assert cc.unlisted_failures([capacitance(3.08, name="other")]) == ["other", f"{NAME} (listed, not compared)"]


def test_listed_miss_that_passes_fails():
    result = cc.Comparison("a", 1.0, 1.0, "ns", "within 15%", True)
    misses = {"a": cc.ListedMiss("a known spread", 1.2, 1.5)}
    assert cc.verdict(result, misses) == "FAIL, listed but passes"
    assert cc.unlisted_failures([result], misses) == ["a"]


def test_nand3_inputs_move_between_the_given_levels():
    sources = cc.nand_sources("a", 0.5, (0.06, 0.47))
    assert sources["b"] == "0 0.47" and sources["a"].startswith("0 0.06 ") and sources["a"].endswith(" 0.47")


def test_leakage_is_read_by_its_state_and_a_missing_state_fails():
    library = cc.read_liberty(CASES / "crosscheck" / "fq_tt.lib")
    assert cc.leakage_value(library, "fq_inv_t1", "A & P1 & P2") > 0
    with pytest.raises(cc.CrossCheckError, match="no leakage_power"):
        cc.leakage_value(library, "fq_inv_t1", "A & P1 & !P1")


def test_cold_leakage_deck_is_solved_tightly():
    deck = cc.leakage_deck("leak", "fq_inv_t1", ROOT / "cells/fq_inv_t1/fq_inv_t1.spice",
                           {"a": 0.47, "p1": 1.08, "p2": 1.08}, "ss_m40")
    assert ".option abstol=1e-18" in deck.text and ".temp -40" in deck.text and "mos_ss" in deck.text
