import pytest

from conftest import CASES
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


def test_listed_miss_is_printed_and_does_not_fail():
    results = [cc.Comparison("a", 1.0, 2.0, "ns", "within 15%", False), cc.Comparison("c", 1.0, 2.0, "ns", "within 15%", False)]
    misses = {"a": "a known spread"}
    text = cc.report(results, misses)
    assert "| a | 1 ns | 2 ns | within 15% | listed miss |" in text
    assert "- a: a known spread" in text
    assert cc.unlisted_failures(results, misses) == ["c"]


def test_listed_miss_that_passes_is_a_pass():
    result = cc.Comparison("a", 1.0, 1.0, "ns", "within 15%", True)
    assert cc.verdict(result, {"a": "a known spread"}) == "pass"
