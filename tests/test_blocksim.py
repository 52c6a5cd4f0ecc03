import re

import pytest

from conftest import CASES, ROOT
from flank_quad import blocksim as bs

HERE = CASES / "blocksim"
RTL = ROOT / "block" / "rtl" / "fq_block.v"

LOWS = "parity_low=0 dyn_a_low=0 dyn_b_low=0 dyn_c_low=0 dyn_nand_low=0 dyn_back_low=0"
PASSING = ("BLOCKSIM summary cycles=200 seed=1 period_ps=10000 random=0 parity=0 dyn_a=0 dyn_b=0 dyn_c=0 dyn_nand=0 dyn_back=0 "
           f"{LOWS} x=0 result=PASS")
FAILING = ("BLOCKSIM mismatch cycle=3 signal=dyn_back seen=0 expected=1\n"
           "BLOCKSIM summary cycles=200 seed=1 period_ps=10000 random=0 parity=0 dyn_a=0 dyn_b=0 dyn_c=0 dyn_nand=0 dyn_back=1 "
           f"{LOWS.replace('dyn_back_low=0', 'dyn_back_low=1')} x=0 result=FAIL")
LISTED = ("BLOCKSIM summary cycles=200 seed=1 period_ps=10000 random=0 parity=0 dyn_a=0 dyn_b=0 dyn_c=0 dyn_nand=0 dyn_back=49 "
          f"{LOWS.replace('dyn_back_low=0', 'dyn_back_low=49')} x=0 result=FAIL")


# The listing that excused dyn_back while fq_ss had its interim delay chain, kept as a case for the checks
EARLIER = {"dyn_back": bs.ListedMiss("fq_nand3_t2 pulled dyn_nand low after its short slot had closed", 1, 200, 49,
                                     "low")}


def listed(back, low, cycles=200, seed=1):
    return (LISTED.replace("dyn_back=49", f"dyn_back={back}").replace("dyn_back_low=49", f"dyn_back_low={low}")
            .replace("cycles=200", f"cycles={cycles}").replace("seed=1", f"seed={seed}"))


def simulate(netlist, out, **options):
    options.setdefault("bench", ROOT / bs.BENCH)
    options.setdefault("views", ROOT / bs.VIEWS)
    options.setdefault("clocks", ROOT / "benches" / "block_clocks.toml")
    return bs.simulate(netlist, out, **options)


def run(netlist, out):
    return bs.main(["--netlist", str(netlist), "--out", str(out), "--bench", str(ROOT / bs.BENCH),
                    "--views", str(ROOT / bs.VIEWS)])


def path_delays(model):
    delays = {}
    for line in model.read_text().splitlines():
        path, equals, values = line.strip().rpartition(" = (")
        if equals and path.startswith(("(", "if (")):
            delays[path] = tuple(float(v) for v in values.rstrip(");").split(","))
    return delays


def bench(path, body):
    path.write_text(f"module fq_block_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return path


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return simulate(RTL, tmp_path_factory.mktemp("rtl"))


# the block

def test_rtl_ports_and_type_1_gates_match(rtl):
    assert (rtl.cycles, rtl.seed, rtl.unknown) == (200, 1, 0)
    assert [rtl.mismatches[s] for s in ("random", "parity", "dyn_a", "dyn_b")] == [0, 0, 0, 0]


def test_rtl_matches_in_every_cycle(rtl):
    assert rtl.passed
    assert not any(rtl.mismatches.values())
    assert bs.failures(rtl) == []


def test_rtl_run_exits_zero_and_reports_a_pass(tmp_path):
    assert run(RTL, tmp_path) is None
    text = (tmp_path / bs.REPORT).read_text()
    assert "| result | pass |" in text
    assert "## Listed misses" not in text


def test_listed_miss_that_matches_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setitem(bs.LISTED_MISSES, "parity", bs.ListedMiss("a reason that no longer holds", 1, 200, 3, "low"))
    with pytest.raises(SystemExit, match="no longer mismatch: parity") as stop:
        run(RTL, tmp_path)
    assert stop.value.code not in (0, None)
    text = (tmp_path / bs.REPORT).read_text()
    assert "| result | FAIL |" in text
    assert "| parity | 0 | 0 | FAIL, listed but matches |" in text


def test_block_clock_past_the_nand3_slot_fails(tmp_path):
    summary = simulate(RTL, tmp_path, clocks=HERE / "block_clocks_100mhz.toml")
    assert summary.period_ps == 10000
    assert summary.mismatches["dyn_back"] > 0
    assert any(problem.startswith("mismatches outside the listed misses") for problem in bs.failures(summary))


def test_gate_reading_the_wrong_net_fails_on_its_own_output(tmp_path):
    with pytest.raises(SystemExit, match="outside the listed misses: dyn_c") as stop:
        run(HERE / "gate_c_reads_nand.v", tmp_path)
    assert stop.value.code not in (0, None)
    assert "| result | FAIL |" in (tmp_path / bs.REPORT).read_text()


def test_type_2_and_type_1_gates_are_judged_on_their_own_inputs(rtl):
    assert rtl.mismatches["dyn_c"] == rtl.mismatches["dyn_nand"] == rtl.mismatches["dyn_back"] == 0


def test_model_p3_outlasts_the_nand3_discharge():
    views = ROOT / bs.VIEWS
    split, driver = path_delays(views / "fq_ss.v"), path_delays(views / "fq_cs_x1.v")
    nand = path_delays(views / "fq_nand3_t2.v")

    # P3 rises after SS1 falls and falls after SS2 falls, both on the falling clock edge
    opened = split["(CLK +=> SS1)"][1] + driver["(SS1 -=> P3)"][0]
    closed = split["(CLK +=> SS2)"][1] + driver["(SS2 +=> P3)"][1]
    discharge = nand["if (!P2 && A && B && C) (posedge P3 => (Y -: 1'b0))"][0]
    assert closed - opened > discharge


def test_seed_and_cycles_reach_the_bench(tmp_path):
    summary = simulate(RTL, tmp_path, cycles=20, seed=7)
    assert (summary.cycles, summary.seed) == (20, 7)


def test_wrong_lfsr_tap_fails(tmp_path):
    summary = simulate(HERE / "lfsr_tap.v", tmp_path)
    assert not summary.passed
    assert summary.mismatches["random"] > 0
    assert summary.mismatches["parity"] > 0


def test_wrong_loop_input_fails(tmp_path):
    summary = simulate(HERE / "loop_input.v", tmp_path)
    assert not summary.passed
    assert summary.mismatches["dyn_b"] > 0
    assert summary.mismatches["random"] == summary.mismatches["dyn_a"] == 0
    assert [p.split(":")[0] for p in bs.failures(summary)][0] == "mismatches outside the listed misses"


def test_failing_run_exits_nonzero_and_reports_the_signal(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run(HERE / "lfsr_tap.v", tmp_path)
    assert stop.value.code not in (0, None)
    text = (tmp_path / bs.REPORT).read_text()
    assert "| result | FAIL |" in text
    assert re.search(r"\| random \| [1-9]\d* \|  \| FAIL \|", text)
    assert "- Mismatches outside the listed misses: random " in text


# inputs and tools

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bs.BlockSimError, match="netlist not found"):
        simulate(tmp_path / "6_final.v", tmp_path)


def test_missing_netlist_exits_nonzero_with_a_report(tmp_path):
    with pytest.raises(SystemExit) as stop:
        bs.main(["--netlist", str(tmp_path / "6_final.v"), "--out", str(tmp_path / "out")])
    assert stop.value.code not in (0, None)
    assert "could not be read, so it does not pass" in (tmp_path / "out" / bs.REPORT).read_text()


def test_missing_kit_model_fails(tmp_path):
    with pytest.raises(bs.BlockSimError, match="kit model not found"):
        simulate(RTL, tmp_path, kit=[tmp_path / "sg13g2_stdcell.v"])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bs.BlockSimError, match="iverilog not found"):
        simulate(RTL, tmp_path)


def test_cell_model_path_that_iverilog_passes_over_fails(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    for model in (ROOT / bs.VIEWS).glob("*.v"):
        (views / model.name).write_text(model.read_text())
    split = views / "fq_ss.v"
    split.write_text(split.read_text().replace("  endspecify", "    ifnone (posedge CLK => (SS1 : CLK)) = (0.2, 0.2);\n  endspecify"))
    with pytest.raises(bs.BlockSimError, match="warned outside the kit models"):
        simulate(RTL, tmp_path, views=views)


def test_netlist_without_the_loop_nets_does_not_compile(tmp_path):
    netlist = tmp_path / "ports_only.v"
    netlist.write_text("module fq_block (input clk, input rst_n, input hold, output [7:0] random, output parity);\n"
                       "endmodule\n")
    with pytest.raises(bs.BlockSimError, match="iverilog failed"):
        simulate(netlist, tmp_path)


# the runner's reading of a run

def test_bench_without_a_summary_fails(tmp_path):
    path = bench(tmp_path / "bench.v", '    $display("BLOCKSIM mismatch cycle=0 signal=dyn_a seen=0 expected=1");')
    with pytest.raises(bs.BlockSimError, match="0 summary lines"):
        simulate(RTL, tmp_path, bench=path, clocks=HERE / "block_clocks_100mhz.toml")


def test_summary_of_other_cycles_fails(tmp_path):
    path = bench(tmp_path / "bench.v", f'    $display("{PASSING}");')
    with pytest.raises(bs.BlockSimError, match="not the 20 asked for"):
        simulate(RTL, tmp_path, bench=path, cycles=20, clocks=HERE / "block_clocks_100mhz.toml")


def test_passing_summary_with_an_error_exit_fails(tmp_path):
    path = bench(tmp_path / "bench.v", f'    $display("{PASSING}");\n    $fatal(1, "late");')
    with pytest.raises(bs.BlockSimError, match="vvp exited with 1"):
        simulate(RTL, tmp_path, bench=path, clocks=HERE / "block_clocks_100mhz.toml")


def test_summary_is_read():
    summary = bs.parse_summary(FAILING)
    assert (summary.cycles, summary.seed, summary.unknown, summary.passed) == (200, 1, 0, False)
    assert summary.mismatches["dyn_back"] == 1
    assert summary.printed == (bs.Mismatch(3, "dyn_back", "0", "1"),)
    assert bs.parse_summary(PASSING).passed


@pytest.mark.parametrize("text, message", [
    (PASSING.replace("dyn_c=0", "dyn_c=O"), "not a count"),
    (PASSING.replace(" dyn_nand=0", ""), "lacks dyn_nand"),
    (PASSING.replace("x=0", "x=0 x=0"), "repeated"),
    (PASSING.replace("x=0", "x=0 glitch=0"), "unknown"),
    (PASSING.replace("dyn_a=0", "dyn_a"), "has no value"),
    (PASSING.replace("result=PASS", "result=OK"), "not PASS or FAIL"),
    (PASSING.replace("random=0", "random=2"), "disagrees with its counts"),
    (PASSING.replace("x=0", "x=1"), "disagrees with its counts"),
    (FAILING.split("\n")[1].replace("dyn_back=1 ", "dyn_back=0 ").replace("dyn_back_low=1", "dyn_back_low=0"),
     "disagrees with its counts"),
    (PASSING.replace("cycles=200", "cycles=0"), "no cycles"),
    (FAILING.replace("dyn_back_low=1", "dyn_back_low=2"), "2 low mismatches of dyn_back among 1"),
    (PASSING.replace(" dyn_c_low=0", ""), "lacks dyn_c_low"),
    (PASSING[:60], "lacks"),
    (PASSING + "\n" + PASSING, "2 summary lines"),
    ("", "0 summary lines"),
    (FAILING.replace("seen=0", "seen=?"), "mismatch line"),
    ("BLOCKSIM mismatch cycle=3 signal=dyn_back seen=0 expected=1\n" + PASSING, "mismatches under a passing"),
])
def test_garbled_summary_fails(text, message):
    with pytest.raises(bs.BlockSimError, match=message):
        bs.parse_summary(text)


# the verdict

def test_listed_mismatches_alone_pass():
    summary = bs.parse_summary(LISTED)
    assert not summary.passed
    assert bs.failures(summary, EARLIER) == []
    text = bs.report("6_final.v", summary, misses=EARLIER)
    assert "| result | pass with listed misses |" in text
    assert "## Failures" not in text
    assert "| dyn_back | 49 | 49 | listed miss |" in text


@pytest.mark.parametrize("text, message", [
    (LISTED.replace("random=0", "random=1"), "outside the listed misses: random 1"),
    (LISTED.replace("x=0", "x=1"), "1 unknown values"),
    (listed(0, 0).replace("result=FAIL", "result=PASS"), "no longer mismatch: dyn_back"),
    (listed(50, 50), "dyn_back has 50 mismatches where its bound is 49"),
    (listed(48, 48), "dyn_back has 48 mismatches where its bound is 49"),
    (listed(49, 48), "dyn_back has 1 mismatches that do not read low"),
    (listed(30, 29, cycles=120), "dyn_back has 1 mismatches that do not read low"),
])
def test_verdict_past_the_listed_misses_fails(text, message):
    problems = bs.failures(bs.parse_summary(text), EARLIER)
    assert len(problems) == 1
    assert message in problems[0]


def test_other_seed_judges_only_the_direction():
    summary = bs.parse_summary(listed(31, 31, seed=7))
    assert bs.failures(summary, EARLIER) == []
    assert "at seed 7 in 200 cycles only the direction is judged" in bs.report("6_final.v", summary, misses=EARLIER)


def test_listed_miss_reading_high_fails_on_a_low_mismatch():
    misses = {"dyn_back": bs.ListedMiss("stays high", 1, 200, 49, "high")}
    assert bs.failures(bs.parse_summary(LISTED), misses) == [
        "listed miss outside its bound: dyn_back has 49 mismatches that read low"]
    high = bs.parse_summary(listed(49, 0))
    assert bs.failures(high, misses) == []


def test_listed_miss_with_an_unknown_direction_fails():
    misses = {"dyn_back": bs.ListedMiss("sideways", 1, 200, 49, "sideways")}
    assert "not low or high" in bs.failures(bs.parse_summary(LISTED), misses)[0]


def test_listed_signal_the_bench_does_not_check_fails():
    misses = dict(EARLIER, dyn_d=bs.ListedMiss("a gate the block does not have", 1, 200, 1, "low"))
    assert bs.failures(bs.parse_summary(LISTED), misses) == [
        "listed signals dyn_d are not one-bit signals checked by the bench"]


def test_report_lists_each_signal():
    text = bs.report("6_final.v", bs.parse_summary(FAILING), misses=EARLIER)
    assert "| dyn_back | 1 | 1 | FAIL, outside its bound |" in text
    assert "| random | 0 |  | pass |" in text
    assert "| dyn_nand | 0 | 0 | pass |" in text
    miss = EARLIER["dyn_back"]
    assert f"| dyn_back | 1 | {miss.bound} | {miss.reason} |" in text
    assert "| 3 | dyn_back | 0 | 1 |" in text
    assert "| result | FAIL |" in text
    assert "- Listed miss outside its bound: dyn_back has 1 mismatches where its bound is 49." in text


def test_empty_list_passes_only_a_clean_run():
    assert bs.failures(bs.parse_summary(PASSING), {}) == []
    assert "| result | pass |" in bs.report("6_final.v", bs.parse_summary(PASSING), misses={})
    assert bs.failures(bs.parse_summary(LISTED), {})


# block clock

def test_missing_block_clocks_fail(tmp_path):
    with pytest.raises(bs.BlockSimError, match="not found"):
        simulate(RTL, tmp_path, clocks=tmp_path / "block_clocks.toml")


@pytest.mark.parametrize("text", ["[tt_25]\nmhz = 0\n", "[tt_25]\nmhz = \"fast\"\n", "[ss_125]\nmhz = 40.0\n",
                                  "[tt_25\nmhz = 40.0\n"])
def test_garbled_block_clock_fails(tmp_path, text):
    clocks = tmp_path / "block_clocks.toml"
    clocks.write_text(text)
    with pytest.raises(bs.BlockSimError):
        simulate(RTL, tmp_path, clocks=clocks)


def test_period_follows_block_clock(tmp_path):
    clocks = tmp_path / "block_clocks.toml"
    text = (HERE / "block_clocks_100mhz.toml").read_text()
    clocks.write_text(text.replace("[tt_25]\nmhz = 100.0", "[tt_25]\nmhz = 40.0"))
    assert bs.block_period_ps(clocks) == 25000
    clocks.write_text(text.replace("[tt_25]\nmhz = 100.0", "[tt_25]\nmhz = 30.0"))
    assert bs.block_period_ps(clocks) == 33334


def test_summary_reads_period():
    assert bs.parse_summary(PASSING).period_ps == 10000
    with pytest.raises(bs.BlockSimError, match="lacks period_ps"):
        bs.parse_summary(PASSING.replace("period_ps=10000 ", ""))
