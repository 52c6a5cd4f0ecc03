import re

import pytest

from conftest import CASES, ROOT
from flank_quad import coupling as cp
from flank_quad.levels import stated_swing

HERE = CASES / "coupling"


@pytest.fixture(scope="module")
def limit():
    return cp.coupling_limit(ROOT / "signoff/fq.toml", ROOT / "signoff/fq.limits.toml")


def edge_shares():
    return cp.shares(cp.read_spef(HERE / "edge.spef.txt"), cp.dynamic_nets(HERE / "edge.v"))


def test_project_limit_is_the_held_1_budget(limit):
    highest_0, _ = stated_swing(ROOT / "signoff/fq.toml")
    assert limit.binding == "held 1"
    assert limit.share == pytest.approx(0.05 / 1.08)
    assert limit.budgets["held 0"][0] == pytest.approx(highest_0 / 1.2)


@pytest.mark.parametrize("highest_0, binding", [(0.0555, "held 0"), (0.0557, "held 1")])
def test_highest_0_just_under_the_coupling_floor_makes_the_held_0_budget_bind(tmp_path, highest_0, binding):
    # The held-0 budget falls below the held-1 budget of 50 mV over 1.08 V under 0.0556 V at 1.2 V
    config = tmp_path / "fq.toml"
    text = (ROOT / "signoff/fq.toml").read_text()
    stated, _ = stated_swing(ROOT / "signoff/fq.toml")
    config.write_text(re.sub(rf"\[{stated:g}, ", f"[{highest_0:g}, ", text).replace(
        'include = "signoff/fq.limits.toml"', f'include = "{ROOT / "signoff/fq.limits.toml"}"'))
    limit = cp.coupling_limit(config, ROOT / "signoff/fq.limits.toml")
    assert limit.binding == binding
    assert limit.share == pytest.approx(min(highest_0 / 1.2, 0.05 / 1.08))


def test_a_wider_chain_margin_leaves_the_held_0_budget_binding(tmp_path):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff/fq.limits.toml").read_text()
    limits.write_text(re.sub(r'(name = "chain_margin"\n[^\[]*?min = )50', r"\g<1>100", text))
    limit = cp.coupling_limit(ROOT / "signoff/fq.toml", limits)
    highest_0, _ = stated_swing(ROOT / "signoff/fq.toml")
    assert limit.binding == "held 0"
    assert limit.share == pytest.approx(highest_0 / 1.2)


def test_net_just_past_the_limit_fails_and_one_just_under_passes(limit):
    results = {r.net: r for r in edge_shares()}
    assert results["under"].share == pytest.approx(0.0462)
    assert results["past"].share == pytest.approx(0.0464)
    assert [r.net for r in cp.failures(results.values(), limit)] == ["past"]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_net_is_found_in_either_order(tmp_path, limit, reverse):
    spef = (HERE / "edge.spef.txt").read_text()
    netlist = (HERE / "edge.v").read_text()
    if reverse:
        head, under, past, clock = re.split(r"\n(?=\*D_NET )", spef)
        spef = "\n".join((head, past, under, clock))
        lines = netlist.splitlines()
        lines[4], lines[5] = lines[5], lines[4]
        netlist = "\n".join(lines) + "\n"
    (tmp_path / "block.spef.txt").write_text(spef)
    (tmp_path / "block.v").write_text(netlist)
    results = cp.shares(cp.read_spef(tmp_path / "block.spef.txt"), cp.dynamic_nets(tmp_path / "block.v"))
    assert results[0].net == "past"
    assert results[0].aggressor == "CLK"


def test_hand_calculation_of_a_share():
    results = {r.net: r for r in cp.shares(cp.read_spef(HERE / "block.spef.txt"), cp.dynamic_nets(HERE / "block.v"))}
    y1 = results["y1"]
    # 1.0 + 1.5 fF to ground, 0.08 fF to P1, 0.04 fF to n1 and 0.1 fF to VSS
    assert y1.total == pytest.approx(2.72)
    assert y1.coupled == pytest.approx(0.12)
    assert y1.share == pytest.approx(0.12 / 2.72)
    assert (y1.aggressor, y1.aggressor_coupled) == ("P1", pytest.approx(0.08))
    assert y1.driver == "fq_inv_t1 u1"


def test_coupling_listed_in_both_sections_counts_once():
    results = {r.net: r for r in cp.shares(cp.read_spef(HERE / "block.spef.txt"), cp.dynamic_nets(HERE / "block.v"))}
    assert results["pipe.y[0]"].total == pytest.approx(3.05)
    assert results["pipe.y[0]"].coupled == pytest.approx(0.05)
    assert results["pipe.y[0]"].aggressor == "P3"


def test_kit_cells_are_not_dynamic():
    assert cp.dynamic_nets(HERE / "block.v") == {"y1": "fq_inv_t1 u1", "pipe.y[0]": "fq_inv_t3 u2"}


def test_differing_values_in_the_two_sections_fail(tmp_path):
    spef = tmp_path / "block.spef.txt"
    spef.write_text((HERE / "block.spef.txt").read_text().replace("2 *8:1 *2:1 5e-05", "2 *8:1 *2:1 6e-05"))
    with pytest.raises(cp.CouplingError, match="differs between their sections"):
        cp.read_spef(spef)


def test_garbled_and_missing_spef_fail(tmp_path):
    with pytest.raises(cp.CouplingError, match=r"garbled.spef.txt:29: the \*CAP entry has no value"):
        cp.read_spef(HERE / "garbled.spef.txt")
    with pytest.raises(cp.CouplingError, match="SPEF not found"):
        cp.read_spef(tmp_path / "none.spef.txt")


def test_dynamic_net_absent_from_the_spef_fails():
    with pytest.raises(cp.CouplingError, match="dynamic nets missing from the SPEF: lost"):
        cp.shares(cp.read_spef(HERE / "edge.spef.txt"), cp.dynamic_nets(HERE / "absent.v"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cp.CouplingError, match="netlist not found"):
        cp.dynamic_nets(tmp_path / "none.v")


def test_command_writes_the_report_and_fails_above_the_limit(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "coupling.md"
    with pytest.raises(SystemExit, match="1 of 2 dynamic nets above 4.63%: past"):
        cp.main(["--spef", str(HERE / "edge.spef.txt"), "--netlist", str(HERE / "edge.v"), "--out", str(out)])
    text = out.read_text()
    assert "| past | fq_nand3_t2 u2 | 1.0000 | 0.0464 | 4.64% | CLK (0.0464 fF) | FAIL |" in text
    assert "| under | fq_inv_t1 u1 | 1.0000 | 0.0462 | 4.62% | CLK (0.0462 fF) | pass |" in text
    assert "The limit is the held 1 budget" in text


def test_command_passes_within_the_limit(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "coupling.md"
    cp.main(["--spef", str(HERE / "block.spef.txt"), "--netlist", str(HERE / "block.v"), "--out", str(out)])
    assert "All 2 dynamic nets are within the limit; the worst is y1 at 4.41%." in out.read_text()


# undecided nets and listed misses

def uncoupled(tmp_path, keep_supplies=False):
    """block.spef.txt with its coupling entries removed, the one to VSS kept if asked."""
    lines, section = [], None
    for line in (HERE / "block.spef.txt").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("*"):
            section = tokens[0]
        elif section == "*CAP" and len(tokens) == 4 and not (keep_supplies and "VSS" in tokens):
            continue
        lines.append(line)
    path = tmp_path / "uncoupled.spef.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def block_miss(*nets):
    return cp.ListedMiss("block", nets, "the test's stand-in for pending row block:coupling_rules")


def run(tmp_path, spef, netlist, misses=()):
    out = tmp_path / "coupling.md"
    cp.main(["--spef", str(spef), "--netlist", str(netlist), "--out", str(out)], misses=misses)
    return out.read_text()


def test_block_case_without_coupling_fails_as_undecided(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    spef = uncoupled(tmp_path)
    assert "VSS" not in spef.read_text().split("*D_NET *1")[1].split("*RES")[0]
    with pytest.raises(SystemExit, match=r"2 of 2 dynamic nets undecided, .*: pipe\.y\[0\], y1$"):
        run(tmp_path, spef, HERE / "block.v", cp.LISTED_MISSES)
    text = (tmp_path / "coupling.md").read_text()
    assert "| y1 | fq_inv_t1 u1 | 2.5000 | 0.0000 | undecided | none | FAIL, undecided |" in text
    assert "2 of 2 dynamic nets fail." in text
    assert "within the limit" not in text and "Listed misses" not in text


def test_coupling_to_a_supply_leaves_a_net_undecided(tmp_path):
    results = {r.net: r for r in cp.shares(cp.read_spef(uncoupled(tmp_path, keep_supplies=True)),
                                           cp.dynamic_nets(HERE / "block.v"))}
    assert results["y1"].total == pytest.approx(2.6)
    assert not results["y1"].decided


def test_coupling_entries_of_zero_leave_a_net_undecided(tmp_path):
    text = (HERE / "block.spef.txt").read_text()
    for entry in ("3 *1:1 *3:2 8e-05", "3 *3:2 *1:1 8e-05", "3 *4:1 *1:2 4e-05"):
        text = text.replace(entry, entry.rsplit(" ", 1)[0] + " 0")
    spef = tmp_path / "zero.spef.txt"
    spef.write_text(text)
    results = {r.net: r for r in cp.shares(cp.read_spef(spef), cp.dynamic_nets(HERE / "block.v"))}
    assert not results["y1"].decided
    assert results["pipe.y[0]"].decided


def test_block_case_without_coupling_passes_as_a_listed_miss(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    miss = block_miss("y1", "pipe.y[0]")
    text = run(tmp_path, uncoupled(tmp_path), HERE / "block.v", (miss,))
    assert "| y1 | fq_inv_t1 u1 | 2.5000 | 0.0000 | undecided | none | listed miss, undecided |" in text
    assert f"| block | y1, pipe.y[0] | undecided | {miss.reason} |" in text
    assert "The check has not measured coupling on 2 of 2 dynamic nets (pipe.y[0], y1)." in text
    assert "within the limit" not in text


def test_measured_nets_beside_a_listed_miss_still_report_their_worst(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    spef = tmp_path / "block.spef.txt"
    spef.write_text((HERE / "block.spef.txt").read_text().replace("3 *2:1 *8:1 5e-05\n", "")
                    .replace("2 *8:1 *2:1 5e-05\n", ""))
    text = run(tmp_path, spef, HERE / "block.v", (block_miss("pipe.y[0]"),))
    assert "The check has not measured coupling on 1 of 2 dynamic nets (pipe.y[0]). It passes only as a listed " \
           "miss" in text
    assert "The measured dynamic nets are within the limit; the worst is y1 at 4.41%." in text

def test_listing_of_another_design_excuses_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    other = cp.ListedMiss("fq_block", ("y1", "pipe.y[0]"), "names the right nets in the wrong design")
    with pytest.raises(SystemExit, match="2 of 2 dynamic nets undecided"):
        run(tmp_path, uncoupled(tmp_path), HERE / "block.v", (other,))


def test_unlisted_undecided_net_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match=r"1 of 2 dynamic nets undecided, .*: pipe\.y\[0\]$"):
        run(tmp_path, uncoupled(tmp_path), HERE / "block.v", (block_miss("y1"),))
    text = (tmp_path / "coupling.md").read_text()
    assert "| pipe.y[0] | fq_inv_t3 u2 | 3.0000 | 0.0000 | undecided | none | FAIL, undecided |" in text
    assert "| y1 | fq_inv_t1 u1 | 2.5000 | 0.0000 | undecided | none | listed miss, undecided |" in text
    assert "1 of 2 dynamic nets fail." in text


def test_listed_net_that_is_decided_fails_as_stale(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match=r"^coupling: listed but decided, so the listing is stale: y1$"):
        run(tmp_path, HERE / "block.spef.txt", HERE / "block.v", (block_miss("y1"),))
    assert "| y1 | fq_inv_t1 u1 | 2.7200 | 0.1200 | 4.41% | P1 (0.0800 fF) | FAIL, stale listing |" in \
        (tmp_path / "coupling.md").read_text()


def test_listed_net_decided_above_the_limit_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    miss = cp.ListedMiss("edge", ("past",), "listed although coupled")
    with pytest.raises(SystemExit, match=r"1 of 2 dynamic nets above 4\.63%: past; .* stale: past$"):
        run(tmp_path, HERE / "edge.spef.txt", HERE / "edge.v", (miss,))
    assert "| past | fq_nand3_t2 u2 | 1.0000 | 0.0464 | 4.64% | CLK (0.0464 fF) | FAIL, stale listing |" in \
        (tmp_path / "coupling.md").read_text()


def test_listed_net_that_no_dynamic_gate_drives_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match=r"listed but not a dynamic net of the netlist: lost$"):
        run(tmp_path, uncoupled(tmp_path), HERE / "block.v", (block_miss("y1", "pipe.y[0]", "lost"),))


@pytest.mark.parametrize("reverse", [False, True])
def test_undecided_net_sorts_ahead_of_measured_ones_in_either_order(tmp_path, reverse):
    spef = (HERE / "block.spef.txt").read_text().replace("3 *2:1 *8:1 5e-05\n", "").replace("2 *8:1 *2:1 5e-05\n", "")
    netlist = (HERE / "block.v").read_text()
    if reverse:
        netlist = netlist.replace("fq_inv_t1 u1", "fq_inv_t3 u1").replace("fq_inv_t3 u2", "fq_inv_t1 u2")
    (tmp_path / "block.spef.txt").write_text(spef)
    (tmp_path / "block.v").write_text(netlist)
    results = cp.shares(cp.read_spef(tmp_path / "block.spef.txt"), cp.dynamic_nets(tmp_path / "block.v"))
    assert [(r.net, r.decided) for r in results] == [("pipe.y[0]", False), ("y1", True)]


def test_block_listing_names_only_dynamic_nets_of_the_rtl():
    (miss,) = cp.LISTED_MISSES
    assert miss.design == "fq_block"
    assert set(miss.nets) < set(cp.dynamic_nets(ROOT / "block/rtl/fq_block.v"))
    assert sorted(miss.nets) == ["dyn_a", "dyn_back", "dyn_nand"]
    assert "block:coupling_rules" in miss.reason
    rows = [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]
    assert "block:coupling_rules" in rows


def test_spef_design_name_is_read():
    assert cp.read_spef(HERE / "block.spef.txt").design == "block"
    assert cp.read_spef(HERE / "edge.spef.txt").design == "edge"
