import shutil
import stat

import pytest

from conftest import CASES
from flank_quad import blocksta as bs

HERE = CASES / "blocksta"


def read(name, corner="tt"):
    return bs.read_report(HERE / name, corner)


def edited(tmp_path, old, new, name="pass.txt"):
    text = (HERE / name).read_text()
    assert old in text
    path = tmp_path / "report.txt"
    path.write_text(text.replace(old, new))
    return path


def test_passing_report_is_read_in_full():
    report = read("pass.txt")
    assert report.corner == "tt"
    assert report.period == 10.0
    assert report.unannotated == (0, 0)
    assert report.setup_warnings == 0
    assert [p.rsplit("/", 1)[1] for p in report.libraries] == ["sg13g2_stdcell_typ_1p20V_25C.lib",
                                                                "flank_quad_tt.lib"]
    assert report.clocks["p3"] == bs.Clock(10.0, 5.0, 5.0)
    assert report.worst["clk"]["hold"] == bs.Worst(0.2847, "hold", "sample[7]$_DFFE_PN0N_/D")
    assert report.worst["p3"]["hold"] is None
    assert report.opensta[("p3", "non-sequential_setup")].slack == -4.1275
    assert report.references["gate_back/A"] == bs.Reference("gate_back/P3", "p3", "v", 5.0, 6.8865)
    assert report.gates["gate_back/A"] == bs.GateCheck("fall", "dynamic", "gate_nand/Y", "gate_back/P3", "p3", "v",
                                                       -0.8649, 0.8717, -4.1275)
    assert len(report.launches["gate_back/A"]) == 2
    assert bs.failures(report) == {}


def test_corner_columns():
    report = read("pass.txt")
    assert report.column("setup") == (bs.Worst(0.044, "latch_setup", "gate_a/A"), "p2")
    assert report.column("hold") == (bs.Worst(0.2847, "hold", "sample[7]$_DFFE_PN0N_/D"), "clk")
    assert report.column("setup", asynchronous=True)[0].role == "recovery"
    assert report.column("hold", asynchronous=True)[0].slack == 1.9328


def test_opensta_non_sequential_figures_are_not_counted():
    report = read("pass.txt")
    assert all(not role.startswith("non-sequential") for (_, _, role) in report.roles)
    assert bs.failures(report) == {}


# limits

def test_gate_slack_just_below_zero_fails():
    report = read("below_zero.txt")
    assert bs.failures(report) == {
        "tt gate_back/A": "non-sequential slack -0.0001 ns at gate_back/A, data launched by p3 ^"}


def test_gate_slack_of_zero_passes(tmp_path):
    path = edited(tmp_path, "5.6486 7.7515 6.8865 -0.8649 -0.0001", "5.6486 7.7514 6.8865 -0.8649 0.0000",
                  "below_zero.txt")
    path.write_text(path.read_text().replace("p3 v -0.8649 -0.0001", "p3 v -0.8649 0.0000"))
    assert bs.failures(bs.read_report(path, "tt")) == {}


def test_gate_slack_rounded_to_minus_zero_fails(tmp_path):
    path = edited(tmp_path, "5.6486 7.7515 6.8865 -0.8649 -0.0001", "5.6486 7.7514 6.8865 -0.8649 -0.0000",
                  "below_zero.txt")
    path.write_text(path.read_text().replace("p3 v -0.8649 -0.0001", "p3 v -0.8649 -0.0000"))
    assert list(bs.failures(bs.read_report(path, "tt"))) == ["tt gate_back/A"]


def test_group_slack_just_below_zero_fails_and_zero_passes(tmp_path):
    path = edited(tmp_path, "0.0440", "-0.0001")
    assert bs.failures(bs.read_report(path, "tt")) == {
        "tt p2 latch_setup": "latch setup slack -0.0001 ns in group p2 at gate_a/A"}
    path = edited(tmp_path, "0.0440", "0.0000")
    assert bs.failures(bs.read_report(path, "tt")) == {}


def test_removal_just_below_zero_fails(tmp_path):
    path = edited(tmp_path, "1.9328", "-0.0001")
    assert list(bs.failures(bs.read_report(path, "tt"))) == ["tt asynchronous removal"]


def test_unannotated_driver_and_setup_warnings_fail(tmp_path):
    path = edited(tmp_path, "unannotated 0 0\ncheck_setup 0", "unannotated 3 0\ncheck_setup 2")
    assert bs.failures(bs.read_report(path, "tt")) == {
        "tt parasitics": "3 drivers without parasitics and 0 partly without",
        "tt check_setup": "check_setup reports 2 lines"}


# worst of unequal values

@pytest.mark.parametrize("name", ["worst_first.txt", "worst_last.txt"])
def test_worst_of_unequal_slacks_in_either_order(name):
    report = read(name)
    assert report.worst["clk"]["setup"] == bs.Worst(7.2693, "setup", "lfsr[2]$_DFFE_PN0N_/D")
    assert report.gates["gate_back/A"].slack == 0.8717
    launch = report.worst_launch("gate_back/A")
    assert (launch.clock, launch.edge, launch.slack) == ("p3", "^", 0.8717)


def test_group_worst_line_must_be_the_lowest_role(tmp_path):
    path = edited(tmp_path, "worst clk setup 7.2693 setup", "worst clk setup 7.3950 output_setup", "worst_last.txt")
    with pytest.raises(bs.BlockStaError, match="the worst setup of group clk is not the lowest of its roles"):
        bs.read_report(path, "tt")


@pytest.mark.parametrize("name", ["worst_first.txt", "worst_last.txt"])
def test_gate_slack_must_be_the_lowest_launch(tmp_path, name):
    path = edited(tmp_path, "p3 v -0.8649 0.8717 -4.1275", "p3 v -0.8649 1.2155 -4.1275", name)
    with pytest.raises(bs.BlockStaError, match="the slack of gate_back/A is not the lowest of its launches"):
        bs.read_report(path, "tt")


# arithmetic of the non-sequential checks

def test_launch_slack_must_add_up(tmp_path):
    path = edited(tmp_path, "6.8865 -0.8649 0.8717 -4.1275", "6.8865 -0.8649 0.8727 -4.1275")
    with pytest.raises(bs.BlockStaError, match="the slack 0.8727 is not the reference edge less the constraint"):
        bs.read_report(path, "tt")


def test_reference_edge_a_cycle_late_fails(tmp_path):
    path = edited(tmp_path, "5.6486 6.8797 6.8865 -0.8649 0.8717", "5.6486 6.8797 16.8865 -0.8649 10.8717")
    with pytest.raises(bs.BlockStaError, match="16.8865 is not the first reference edge after the launch at 5.6486"):
        bs.read_report(path, "tt")


def test_reference_edge_before_the_launch_fails(tmp_path):
    path = edited(tmp_path, "6.8873 7.8362 12.0524 -0.8649 5.0811", "6.8873 7.8362 2.0524 -0.8649 -4.9189")
    with pytest.raises(bs.BlockStaError, match="2.0524 is not the first reference edge after the launch at 6.8873"):
        bs.read_report(path, "tt")


def test_reference_time_off_the_edge_fails(tmp_path):
    path = edited(tmp_path, "6.8873 7.8362 12.0524 -0.8649 5.0811", "6.8873 7.8362 12.0624 -0.8649 5.0911")
    with pytest.raises(bs.BlockStaError, match="12.0624 is not an occurrence of the reference edge"):
        bs.read_report(path, "tt")


def test_non_sequential_role_among_the_counted_checks_fails(tmp_path):
    path = edited(tmp_path, "role p2 setup latch_setup 0.0440 gate_a/A",
                  "role p2 setup non-sequential_setup 0.0440 gate_a/A")
    path.write_text(path.read_text().replace("worst p2 setup 0.0440 latch_setup", "worst p2 setup 0.0440 "
                                             "non-sequential_setup"))
    with pytest.raises(bs.BlockStaError, match="OpenSTA's non-sequential_setup is not one of the checks that count"):
        bs.read_report(path, "tt")


def test_driver_of_another_kind_fails(tmp_path):
    path = edited(tmp_path, "gate gate_c/A fall dynamic", "gate gate_c/A fall static")
    with pytest.raises(bs.BlockStaError, match="gate_c/A has a static driver, expected dynamic"):
        bs.read_report(path, "tt")


# unreadable input

def test_garbled_report_fails():
    with pytest.raises(bs.BlockStaError, match=r"garbled.txt:50: '6.87a7' is not a number"):
        read("garbled.txt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(bs.BlockStaError, match="report not found"):
        bs.read_report(tmp_path / "sta_tt.txt", "tt")


def test_truncated_report_fails():
    with pytest.raises(bs.BlockStaError, match="no 'blocksta end'"):
        read("truncated.txt")


def test_missing_gate_check_fails():
    with pytest.raises(bs.BlockStaError, match="gate_nand/C has no non-sequential check"):
        read("no_gate.txt")


def test_missing_reference_line_fails(tmp_path):
    path = edited(tmp_path, "reference gate_nand/B gate_nand/P3 p3 ^ 5.0000 5.6478\n", "")
    with pytest.raises(bs.BlockStaError, match="gate_nand/B has no reference line or no launch lines"):
        bs.read_report(path, "tt")


def test_missing_clock_fails(tmp_path):
    path = edited(tmp_path, "clock p4 10.0000 5.0000 10.0000\n", "")
    with pytest.raises(bs.BlockStaError, match="expected clocks clk, p1, p2, p3, p4"):
        bs.read_report(path, "tt")


@pytest.mark.parametrize("name, found", [("no_group_p4.txt", "asynchronous, clk, p2, p3"),
                                         ("no_group_p2.txt", "asynchronous, clk, p3, p4"),
                                         ("extra_group.txt", "asynchronous, clk, p1, p2, p3, p4")])
def test_path_groups_other_than_the_constraints_make_fail(name, found):
    with pytest.raises(bs.BlockStaError, match=f"expected path groups asynchronous, clk, p2, p3, p4, found {found}$"):
        read(name)


def test_missing_recovery_fails(tmp_path):
    path = edited(tmp_path, "role asynchronous setup recovery 7.5154 lfsr[1]$_DFFE_PN0N_/RESET_B\n"
                            "worst asynchronous setup 7.5154 recovery lfsr[1]$_DFFE_PN0N_/RESET_B",
                  "worst asynchronous setup none")
    with pytest.raises(bs.BlockStaError, match="no path group has a recovery check"):
        bs.read_report(path, "tt")


def test_report_of_another_corner_fails():
    with pytest.raises(bs.BlockStaError, match="the summary is for corner tt, expected ss"):
        read("pass.txt", "ss")


def test_unknown_line_fails(tmp_path):
    path = edited(tmp_path, "unannotated 0 0", "unannotated 0 0\nslack 1.0")
    with pytest.raises(bs.BlockStaError, match=r"report.txt:11: cannot read 'slack 1.0'"):
        bs.read_report(path, "tt")


# listed misses

SLOW_EVALUATE = bs.ListedMiss((bs.LaunchBound("p3", "^", "gate_nand/P3", -0.50),), "a known slow evaluate")
# The listing that excused gate_back/A at ss_m40 while fq_ss had its interim delay chain, kept to judge the
# summary of that block in ss_m40.txt
REAL_MISS = bs.ListedMiss(
    launches=(
        bs.LaunchBound("p3", "^", "gate_nand/P3", -8.91),
        bs.LaunchBound("p2", "v", "gate_nand/P2", -7.43),
    ),
    reason=(
        "At ss -40 C fq_nand3_t2 takes 10.82 ns from P3 rising to pull dyn_nand down, far longer than the "
        "interim chain's P3. The slacks are -8.4844 ns from P3 rising (floor -8.91 ns) and -7.0788 ns from "
        "P2 falling (floor -7.43 ns)."
    ),
)


def finished(name):
    return {"tt": (0, HERE / name)}


def launched(tmp_path, slacks, name="below_zero.txt", reverse=False, corner="tt"):
    """The case with the given slacks of gate_back/A's launches, keyed by launching clock and edge, and the
    arrival, OpenSTA's figure and the gate line made to agree with them."""
    lines = (HERE / name).read_text().splitlines()
    indices = [n for n, line in enumerate(lines) if line.startswith("launch gate_back/A ")]
    launches = []
    for n in indices:
        words = lines[n].split()
        time, arrival, occurrence, constraint, slack, opensta = map(float, words[6:])
        key = f"{words[3]} {words[4]}"
        if key in slacks:
            # OpenSTA's figure moves with the arrival, its reference edge does not
            opensta -= slacks[key] - slack
            slack = slacks[key]
            arrival = occurrence - constraint - slack
        words[6:] = [f"{value:.4f}" for value in (time, arrival, occurrence, constraint, slack, opensta)]
        launches.append((" ".join(words), slack, opensta))
    if reverse:
        launches.reverse()
    for n, (line, _, _) in zip(indices, launches):
        lines[n] = line
    gate = next(n for n, line in enumerate(lines) if line.startswith("gate gate_back/A "))
    words = lines[gate].split()
    words[-2:] = [f"{min(item[1] for item in launches):.4f}", f"{min(item[2] for item in launches):.4f}"]
    lines[gate] = " ".join(words)
    path = tmp_path / "report.txt"
    path.write_text("\n".join(lines) + "\n")
    assert bs.read_report(path, corner).gates["gate_back/A"].slack == min(item[1] for item in launches)
    return path


def test_launch_helper_keeps_the_case_as_it_is(tmp_path):
    path = launched(tmp_path, {"p3 ^": -0.0001})
    assert path.read_text() == (HERE / "below_zero.txt").read_text()


def test_listed_miss_that_fails_is_reported_and_passes():
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    reports, problems, seen = bs.collect(["tt"], finished("below_zero.txt"), misses)
    assert problems == []
    assert list(seen) == ["tt gate_back/A"]
    text = bs.markdown(["tt"], reports, problems, seen, "a SPEF", "results", misses)
    assert "| tt gate_back/A | non-sequential slack -0.0001 ns at gate_back/A, data launched by p3 ^ | " \
           "P3 rising at gate_nand/P3 down to -0.50 ns | a known slow evaluate |" in text
    assert "-0.0001 (listed miss)" in text
    assert "All 1 corners pass apart from the listed misses." in text


def test_listed_miss_that_passes_is_an_error():
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    reports, problems, seen = bs.collect(["tt"], finished("pass.txt"), misses)
    assert problems == ["listed miss 'tt gate_back/A' no longer fails, so it comes off the list"]
    assert seen == {}


def test_unlisted_failure_fails_beside_a_listed_one(tmp_path):
    path = edited(tmp_path, "0.0440", "-0.0001", "below_zero.txt")
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    reports, problems, seen = bs.collect(["tt"], {"tt": (0, path)}, misses)
    assert problems == ["tt: latch setup slack -0.0001 ns in group p2 at gate_a/A"]
    assert list(seen) == ["tt gate_back/A"]


def test_slack_just_above_the_floor_passes_and_just_below_fails(tmp_path):
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    reports, problems, seen = bs.collect(["tt"], {"tt": (0, launched(tmp_path, {"p3 ^": -0.4999}))}, misses)
    assert problems == []
    assert list(seen) == ["tt gate_back/A"]

    reports, problems, seen = bs.collect(["tt"], {"tt": (0, launched(tmp_path, {"p3 ^": -0.5001}))}, misses)
    assert problems == ["tt: gate_back/A has slack -0.5001 ns from P3 rising at gate_nand/P3, below its floor of "
                        "-0.50 ns, so listed miss 'tt gate_back/A' (P3 rising at gate_nand/P3 down to -0.50 ns) "
                        "does not excuse it"]
    assert seen == {}
    text = bs.markdown(["tt"], reports, problems, seen, "a SPEF", "results", misses)
    assert "| -0.5001 (FAIL) |" in text
    assert "sample[4]$_DFFE_PN0N_/RESET_B) | FAIL |" in text


def test_negative_slack_from_another_edge_fails(tmp_path):
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    path = launched(tmp_path, {"p3 ^": 0.8717, "p2 v": -0.0001}, name="pass.txt")
    reports, problems, seen = bs.collect(["tt"], {"tt": (0, path)}, misses)
    assert problems == ["tt: gate_back/A has slack -0.0001 ns from P2 falling at gate_nand/P2, which is not a "
                        "listed edge, so listed miss 'tt gate_back/A' (P3 rising at gate_nand/P3 down to -0.50 ns) "
                        "does not excuse it"]
    assert seen == {}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("slacks, worst", [({"p3 ^": -0.2000, "p2 v": -0.1000}, "p3 ^"),
                                           ({"p3 ^": -0.1000, "p2 v": -0.2000}, "p2 v")])
def test_two_negative_launches_in_either_order(tmp_path, slacks, worst, reverse):
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    path = launched(tmp_path, slacks, reverse=reverse)
    reports, problems, seen = bs.collect(["tt"], {"tt": (0, path)}, misses)
    assert reports["tt"].gates["gate_back/A"].slack == -0.2000
    launch = reports["tt"].worst_launch("gate_back/A")
    assert f"{launch.clock} {launch.edge}" == worst
    assert bs.failures(reports["tt"])["tt gate_back/A"].endswith(f"data launched by {worst}")
    assert [problem.split(",")[0] for problem in problems] == [
        f"tt: gate_back/A has slack {slacks['p2 v']:.4f} ns from P2 falling at gate_nand/P2"]
    assert seen == {}


@pytest.mark.parametrize("reverse", [False, True])
def test_two_launches_past_the_bound_each_fail_in_either_order(tmp_path, reverse):
    misses = {"tt gate_back/A": SLOW_EVALUATE}
    path = launched(tmp_path, {"p3 ^": -0.6000, "p2 v": -0.3000}, reverse=reverse)
    reports, problems, seen = bs.collect(["tt"], {"tt": (0, path)}, misses)
    assert sorted(problem.split(",")[0] for problem in problems) == [
        "tt: gate_back/A has slack -0.3000 ns from P2 falling at gate_nand/P2",
        "tt: gate_back/A has slack -0.6000 ns from P3 rising at gate_nand/P3"]
    assert seen == {}


def test_listed_miss_without_a_bound_fails():
    with pytest.raises(bs.BlockStaError, match="listed miss 'tt gate_back/A' has no bound"):
        bs.collect(["tt"], finished("below_zero.txt"), {"tt gate_back/A": "a known slow evaluate"})


def bound(clock="p3", edge="^", pin="gate_nand/P3", floor=-0.5):
    return bs.LaunchBound(clock, edge, pin, floor)


@pytest.mark.parametrize("key, miss, message", [
    ("tt p2 latch_setup", SLOW_EVALUATE, "does not name a corner and a gate input"),
    ("tt gate_back/A", bs.ListedMiss((), "a reason"), "has no bound"),
    ("tt gate_back/A", bs.ListedMiss(("p3 ^",), "a reason"), "has a bound that is not a launching edge and floor"),
    ("tt gate_back/A", bs.ListedMiss((bound(edge="rise"),), "a reason"), "does not name a launching"),
    ("tt gate_back/A", bs.ListedMiss((bound(floor=0.0),), "a reason"), "has a floor of 0.0"),
    ("tt gate_back/A", bs.ListedMiss((bound(floor=float("nan")),), "a reason"), "has a floor of nan"),
    ("tt gate_back/A", bs.ListedMiss((bound(), bound(floor=-1.0)), "a reason"), "bounds p3 \\^ twice"),
    ("tt gate_back/A", bs.ListedMiss((bound(),), " "), "gives no reason"),
])
def test_malformed_listed_miss_fails(key, miss, message):
    with pytest.raises(bs.BlockStaError, match=message):
        bs.collect(["tt"], finished("below_zero.txt"), {key: miss})


def test_listed_misses_name_a_corner_and_give_a_reason_and_a_bound():
    bs.check_listed_misses(bs.LISTED_MISSES)
    for key, miss in bs.LISTED_MISSES.items():
        assert key.split()[0] in bs.CORNERS
        assert len(miss.reason.split()) > 10
        for launch in miss.launches:
            assert f"floor {launch.floor:.2f} ns" in miss.reason


# the listed miss of the block routed with the interim chain, on its ss_m40 summary

def real(path):
    return bs.collect(["ss_m40"], {"ss_m40": (0, path)}, {"ss_m40 gate_back/A": REAL_MISS})


def test_real_ss_m40_summary_passes_as_a_listed_miss():
    reports, problems, seen = real(HERE / "ss_m40.txt")
    assert problems == []
    assert seen == {"ss_m40 gate_back/A": "non-sequential slack -8.4844 ns at gate_back/A, data launched by p3 ^"}
    text = bs.markdown(["ss_m40"], reports, problems, seen, "a SPEF", "results", {"ss_m40 gate_back/A": REAL_MISS})
    assert "| ss_m40 gate_back/A | non-sequential slack -8.4844 ns at gate_back/A, data launched by p3 ^ | " \
           "P3 rising at gate_nand/P3 down to -8.91 ns and P2 falling at gate_nand/P2 down to -7.43 ns | " \
           f"{REAL_MISS.reason} |" in text
    assert "| -8.4844 (listed miss) |" in text


def test_real_floors_are_five_percent_below_the_real_slacks():
    slacks = {(launch.clock, launch.edge, launch.pin): launch.slack
              for launch in read("ss_m40.txt", "ss_m40").launches["gate_back/A"] if launch.slack < 0}
    assert slacks == {("p3", "^", "gate_nand/P3"): -8.4844, ("p2", "v", "gate_nand/P2"): -7.0788}
    for launch in REAL_MISS.launches:
        assert launch.floor == round(slacks[(launch.clock, launch.edge, launch.launch_pin)] * 1.05, 2)


def test_later_p3_launch_at_minus_twelve_fails(tmp_path):
    path = launched(tmp_path, {"p3 ^": -12.0}, name="ss_m40.txt", corner="ss_m40")
    reports, problems, seen = real(path)
    assert problems == ["ss_m40: gate_back/A has slack -12.0000 ns from P3 rising at gate_nand/P3, below its floor "
                        f"of -8.91 ns, so listed miss 'ss_m40 gate_back/A' ({REAL_MISS.bound()}) does not excuse it"]
    assert seen == {}


def test_below_zero_case_with_a_later_p3_launch_at_minus_twelve_fails(tmp_path):
    misses = {"tt gate_back/A": REAL_MISS}
    reports, problems, seen = bs.collect(["tt"], {"tt": (0, launched(tmp_path, {"p3 ^": -12.0}))}, misses)
    assert [problem.split(",")[0] for problem in problems] == [
        "tt: gate_back/A has slack -12.0000 ns from P3 rising at gate_nand/P3"]
    assert seen == {}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("edge, floor, name", [("p3 ^", -8.91, "P3 rising at gate_nand/P3"),
                                               ("p2 v", -7.43, "P2 falling at gate_nand/P2")])
def test_real_slack_just_above_each_floor_passes_and_just_below_fails(tmp_path, edge, floor, name, reverse):
    path = launched(tmp_path, {edge: round(floor + 0.0001, 4)}, name="ss_m40.txt", reverse=reverse, corner="ss_m40")
    reports, problems, seen = real(path)
    assert problems == []
    assert list(seen) == ["ss_m40 gate_back/A"]

    path = launched(tmp_path, {edge: round(floor - 0.0001, 4)}, name="ss_m40.txt", reverse=reverse, corner="ss_m40")
    reports, problems, seen = real(path)
    assert [problem.split(",")[0] for problem in problems] == [
        f"ss_m40: gate_back/A has slack {floor - 0.0001:.4f} ns from {name}"]
    assert seen == {}


@pytest.mark.parametrize("reverse", [False, True])
def test_real_summary_passes_with_its_launches_in_either_order(tmp_path, reverse):
    path = launched(tmp_path, {}, name="ss_m40.txt", reverse=reverse, corner="ss_m40")
    reports, problems, seen = real(path)
    assert problems == []
    launch = reports["ss_m40"].worst_launch("gate_back/A")
    assert (launch.clock, launch.edge, launch.slack) == ("p3", "^", -8.4844)


def test_real_miss_from_an_unlisted_launch_pin_fails(tmp_path):
    path = launched(tmp_path, {}, name="ss_m40.txt", corner="ss_m40")
    path.write_text(path.read_text().replace("gate_back/A fall p2 v gate_nand/P2", "gate_back/A fall p2 v gate_a/P2"))
    reports, problems, seen = real(path)
    assert [problem.split(",")[0] for problem in problems] == [
        "ss_m40: gate_back/A has slack -7.0788 ns from P2 falling at gate_a/P2"]


# runner, with a stand-in for sta that prints a written report

SED = shutil.which("sed")


def stand_in_sta(folder, body):
    folder.mkdir()
    script = folder / "sta"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


def results_folder(tmp_path, files=("6_final.v", "6_final.spef")):
    results = tmp_path / "results"
    results.mkdir()
    for name in files:
        (results / name).write_text("")
    return results


def relabel(name):
    return f'{SED} "s/^corner tt$/corner $BLOCKSTA_CORNER/" {HERE / name}'


def test_command_writes_the_tables_and_fails_on_a_negative_slack(tmp_path, monkeypatch):
    monkeypatch.setattr(bs, "LISTED_MISSES", {})
    monkeypatch.setenv("PATH", str(stand_in_sta(tmp_path / "bin", relabel("below_zero.txt"))))
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match="3 problems"):
        bs.main(["--results", str(results_folder(tmp_path)), "--out", str(out)])
    text = (out / "blocksta.md").read_text()
    assert "the flow's 6_final.spef" in text
    assert ("| ss_m40 | 10 | sg13g2_stdcell_typ_1p20V_25C, flank_quad_tt | 0.0440 (p2, latch setup at gate_a/A) | "
            "0.2847 (clk, hold at sample[7]$_DFFE_PN0N_/D) | 7.5154 (asynchronous, recovery at "
            "lfsr[1]$_DFFE_PN0N_/RESET_B) | 1.9328 (asynchronous, removal at sample[4]$_DFFE_PN0N_/RESET_B) | "
            "FAIL |") in text
    assert ("| tt | gate_back/A | dynamic, gate_nand/Y | P3 falling at gate_back/P3 | P3 rising at gate_nand/P3 | "
            "5.6486 | 7.7515 | 6.8865 | -0.8649 | -0.0001 (FAIL) | -4.9993 |") in text
    assert "- ss: non-sequential slack -0.0001 ns at gate_back/A, data launched by p3 ^" in text


def test_command_passes_on_passing_reports(tmp_path, monkeypatch):
    monkeypatch.setattr(bs, "LISTED_MISSES", {})
    monkeypatch.setenv("PATH", str(stand_in_sta(tmp_path / "bin", relabel("pass.txt"))))
    out = tmp_path / "out"
    bs.main(["--results", str(results_folder(tmp_path)), "--out", str(out)])
    assert "All 3 corners pass." in (out / "blocksta.md").read_text()
    assert sorted(p.name for p in out.glob("sta_*.txt")) == ["sta_ss.txt", "sta_ss_m40.txt", "sta_tt.txt"]


def test_command_fails_on_a_listed_miss_that_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(bs, "LISTED_MISSES", {"ss_m40 gate_back/A": SLOW_EVALUATE})
    monkeypatch.setenv("PATH", str(stand_in_sta(tmp_path / "bin", relabel("pass.txt"))))
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match="1 problems"):
        bs.main(["--results", str(results_folder(tmp_path)), "--out", str(out)])
    assert "- listed miss 'ss_m40 gate_back/A' no longer fails" in (out / "blocksta.md").read_text()


def test_crash_of_one_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bs, "LISTED_MISSES", {"ss gate_back/A": SLOW_EVALUATE})
    body = f'[ "$BLOCKSTA_CORNER" = ss ] && exit 139\n{relabel("pass.txt")}'
    monkeypatch.setenv("PATH", str(stand_in_sta(tmp_path / "bin", body)))
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match="1 problems"):
        bs.main(["--results", str(results_folder(tmp_path)), "--out", str(out)])
    text = (out / "blocksta.md").read_text()
    assert "| ss | | | | | | | FAIL: no readable report |" in text
    assert "- ss: sta exited with status 139" in text


def test_missing_tool_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SystemExit, match="sta not found on PATH"):
        bs.main(["--results", str(results_folder(tmp_path)), "--out", str(tmp_path / "out")])


def test_results_without_spef_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in_sta(tmp_path / "bin", "exit 0")))
    results = results_folder(tmp_path, files=("6_final.v",))
    with pytest.raises(SystemExit, match="6_final.spef not found"):
        bs.main(["--results", str(results), "--out", str(tmp_path / "out")])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in_sta(tmp_path / "bin", "exit 0")))
    results = results_folder(tmp_path, files=("6_final.spef",))
    with pytest.raises(SystemExit, match="6_final.v not found"):
        bs.main(["--results", str(results), "--out", str(tmp_path / "out")])
