import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from .characterise import CONSTRAINT_LOAD, SIMULATOR_OPTIONS, CharacteriseError, deck_header
from .liberty import LibertyError, find_cell, find_pin, find_timing, read_liberty, read_table
from .levels import CONFIG, LevelError, stated_swing
from .ngspice import Deck, SimulationError, run_decks

CORNER_MODELS = {"tt": ("mos_tt", 1.2, 25), "ss_m40": ("mos_ss", 1.08, -40)}

# A second simulation of figures that signoff does not simulate again. The
# decks here share no code with the characteriser's sequences, so an error in
# the tables' definition or in an edge's sense shows as a large difference.
DELAY_TOLERANCE = 0.15
CAPACITANCE_FACTOR = 1.35

@dataclass(frozen=True)
class ListedMiss:
    reason: str
    lowest: float
    highest: float

    @property
    def bound(self):
        return f"second simulation over Liberty from {self.lowest:g} to {self.highest:g}, both positive"

    def excuses(self, value):
        return value is not None and self.lowest <= value <= self.highest


# Comparisons that fail and stay in, each with its reason and the band of the ratio of the second
# simulation to Liberty that it excuses. A listed comparison outside its band fails, and so does one
# that passes again, which then comes off the list.
LISTED_MISSES = {
    "fq_inv_t1 A capacitance, tt": ListedMiss(
        "Liberty takes the geometric mean of the toggle states' charge over swing, 1.55 to 3.64 fF in signoff's "
        "own run, and the small-signal figure here is that of the evaluate state near the top of that range; "
        "with the 0.5 by 0.8 um logic device the spread exceeds the factor. The band is set around the "
        "measured ratio of 1.44.",
        1.35, 1.55,
    ),
}


class CrossCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    liberty: float
    simulated: float
    unit: str
    bound: str
    ok: bool


def within(liberty, simulated, tolerance):
    if liberty <= 0 or simulated <= 0:
        return False
    return abs(simulated - liberty) <= tolerance * liberty


def within_factor(liberty, simulated, factor):
    if liberty <= 0 or simulated <= 0:
        return False
    return 1 / factor <= simulated / liberty <= factor


def instance(cell, pins, netlist):
    from .netlist import read_cell
    ports = read_cell(netlist, cell).ports
    missing = [p for p in ports if p.lower() not in pins and p not in ("VDD", "VSS", "Y")]
    if missing:
        raise CrossCheckError(f"{cell}: no source for ports {missing}")
    return "xdut " + " ".join(p.lower() for p in ports) + f" {cell}"


def header(netlist, title, corner="tt"):
    class Corner:
        models, temp = CORNER_MODELS[corner][0], CORNER_MODELS[corner][2]
    return deck_header(Corner, netlist, title)


# At ss -40 C a held 1 of fq_inv_t1 leaks a few fW, far below the current
# tolerance that an operating point is solved to by default, so this deck
# solves it to 1e-18 A.
TIGHT_OPTIONS = ".option abstol=1e-18"


def leakage_deck(name, cell, netlist, levels, corner):
    models, vdd, _ = CORNER_MODELS[corner]
    sources = {pin: f"{value:g}" for pin, value in levels.items()}
    lines = header(netlist, name, corner)
    lines += [instance(cell, sources, netlist), f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 {value}" for pin, value in sources.items()]
    terms = " + ".join(f"(-v({pin})*i(v{pin}))" for pin in sources)
    lines += [TIGHT_OPTIONS, ".control", "op", f"let leakage = {terms}", "print leakage", ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", ("leakage",))


def leakage_value(library, cell, when):
    for group in find_cell(library, cell).subgroups("leakage_power"):
        if group.value("when") == when:
            return float(group.value("value"))
    raise CrossCheckError(f"{cell} has no leakage_power when {when!r}")


def excursion_deck(name, cell, netlist, sources, trigger, rising_input, input_level, window, load):
    """Delay from an input edge to the middle of the output's excursion, measured by ngspice."""
    start, stop = window
    lines = header(netlist, name)
    lines += [instance(cell, sources, netlist), "vvdd vdd 0 1.2", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 pwl({points})" for pin, points in sources.items()]
    lines += [f"cload y 0 {load}f", ".ic v(y)=0", SIMULATOR_OPTIONS, ".control", f"tran 1p {stop}n 0 0.05n",
              f"meas tran ystart find v(y) at={start}n",
              f"meas tran yend find v(y) at={stop - 0.1:g}n",
              "let middle = (ystart + yend) / 2",
              f"meas tran delay trig v({trigger}) val={input_level} {'rise' if rising_input else 'fall'}=1 "
              f"targ v(y) val=$&middle fall=1",
              ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", ("delay",))


def capacitance_deck(name, cell, netlist, sources, pin, bias):
    lines = header(netlist, name)
    sources = dict(sources)
    sources.pop(pin)
    lines += [instance(cell, dict(sources, **{pin: ""}), netlist), "vvdd vdd 0 1.2", "vvss vss 0 0"]
    lines += [f"v{p} {p} 0 {value}" for p, value in sources.items()]
    lines += [f"v{pin} {pin} 0 dc {bias} ac 1", "cload y 0 1f", ".control", "op", "ac lin 1 1meg 1meg",
              f"let capacitance = -imag(i(v{pin})) / (2 * pi * 1e6)", "print capacitance", ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", ("capacitance",))


def inverter_deck(name, netlist, a_start, a_moment, load, levels):
    """fq_inv_t1: P1 opens the evaluate at 20 ns, P2 closes it at 40 ns, A moves once, Y is read at the end."""
    highest_0, lowest_1 = levels
    a_end = lowest_1 if a_start == highest_0 else highest_0
    sources = {
        "p1": "0 1.2 19.96n 1.2 20.04n 0",
        "p2": "0 1.2 39.96n 1.2 40.04n 0",
        "a": f"0 {a_start} {a_moment - 0.04:.4f}n {a_start} {a_moment + 0.04:.4f}n {a_end}",
    }
    lines = header(netlist, name)
    lines += [instance("fq_inv_t1", sources, netlist), "vvdd vdd 0 1.2", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 pwl({points})" for pin, points in sources.items()]
    lines += [f"cload y 0 {load}f", ".ic v(y)=0", SIMULATOR_OPTIONS, ".control", "tran 1p 60n 0 0.05n",
              "meas tran held find v(y) at=59.9n", ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", ("held",))


def nand_sources(moving, rising_ramp, levels):
    """fq_nand3_t2: precharge 0 to 20 ns, P3 opens the evaluate at 40 ns, the moving pin acts at 60 ns."""
    low, high = levels
    sources = {
        "p2": "0 1.2 19.96n 1.2 20.04n 0",
        "p3": "0 0 39.96n 0 40.04n 1.2",
        "a": f"0 {high}", "b": f"0 {high}", "c": f"0 {high}",
    }
    if moving in ("a", "b", "c"):
        sources[moving] = f"0 {low} {60 - rising_ramp / 2:.4f}n {low} {60 + rising_ramp / 2:.4f}n {high}"
    return sources


def cold_checks(netlist_dir, cold_liberty_path, levels):
    """The leakage of fq_inv_t1 holding a 1 at ss -40 C, which signoff solves too coarsely to judge."""
    _, lowest_1 = levels
    library = read_liberty(cold_liberty_path)
    netlist = Path(netlist_dir) / "fq_inv_t1.spice"
    if not netlist.is_file():
        raise CrossCheckError(f"extracted netlist not found: {netlist}")
    value = leakage_value(library, "fq_inv_t1", "A & P1 & P2")
    deck = leakage_deck("inv_t1_leakage_ss_m40", "fq_inv_t1", netlist,
                        {"a": lowest_1, "p1": CORNER_MODELS["ss_m40"][1], "p2": CORNER_MODELS["ss_m40"][1]}, "ss_m40")
    return [(deck, "fq_inv_t1 leakage A & P1 & P2, ss_m40, solved to 1e-18 A", value, "pW",
             lambda lib, sim: within_factor(lib, sim * 1e12, CAPACITANCE_FACTOR),
             f"within a factor of {CAPACITANCE_FACTOR}")]


def checks(netlist_dir, liberty_path, levels=None):
    # The inputs move between the stated levels, as in the characteriser
    levels = levels or stated_swing(CONFIG)
    highest_0, lowest_1 = levels
    middle = (highest_0 + lowest_1) / 2
    library = read_liberty(liberty_path)
    nand = find_cell(library, "fq_nand3_t2")
    inverter = find_cell(library, "fq_inv_t1")
    nand_netlist = Path(netlist_dir) / "fq_nand3_t2.spice"
    inverter_netlist = Path(netlist_dir) / "fq_inv_t1.spice"
    for path in (nand_netlist, inverter_netlist):
        if not path.is_file():
            raise CrossCheckError(f"extracted netlist not found: {path}")

    plans = []

    # input arcs of the NAND3 that the configured vectors do not show
    for pin in ("a", "c"):
        table = read_table(find_timing(find_pin(nand, "Y"), pin.upper(), timing_sense="negative_unate"), "cell_fall")
        slew, load = table.index_1[1], table.index_2[1] * 1000
        ramp = slew / 0.6
        deck = excursion_deck(f"nand3_{pin}_fall", "fq_nand3_t2", nand_netlist, nand_sources(pin, ramp, levels),
                              pin, True, middle, (59.0, 90.0), load)
        plans.append((deck, f"fq_nand3_t2 {pin.upper()} to Y fall, tt, {slew:g} ns, {load:g} fF", table.at(1, 1), "ns",
                      lambda lib, sim: within(lib, sim, DELAY_TOLERANCE), f"within {DELAY_TOLERANCE:.0%}"))

    # P2 falling while P3 is high, an overlap the clocking never makes
    table = read_table(find_timing(find_pin(nand, "Y"), "P2", timing_type="falling_edge"), "cell_fall")
    slew, load = table.index_1[1], table.index_2[1] * 1000
    ramp = slew / 0.6
    sources = nand_sources(None, 0, levels)
    sources["p3"] = "0 0 9.96n 0 10.04n 1.2"
    sources["p2"] = f"0 1.2 {60 - ramp / 2:.4f}n 1.2 {60 + ramp / 2:.4f}n 0"
    deck = excursion_deck("nand3_p2_fall", "fq_nand3_t2", nand_netlist, sources, "p2", False, 0.6, (59.0, 90.0), load)
    plans.append((deck, f"fq_nand3_t2 P2 to Y fall, tt, {slew:g} ns, {load:g} fF", table.at(1, 1), "ns",
                  lambda lib, sim: within(lib, sim, DELAY_TOLERANCE), f"within {DELAY_TOLERANCE:.0%}"))

    # pin capacitance of A, small signal at the middle of its swing, in the evaluate state
    for cell, netlist, sources in (
        (inverter, inverter_netlist, {"a": "", "p1": "0", "p2": "1.2"}),
        (nand, nand_netlist, {"a": "", "b": f"{lowest_1:g}", "c": f"{lowest_1:g}", "p2": "1.2", "p3": "0"}),
    ):
        name = cell.names[0]
        liberty = float(find_pin(cell, "A").value("capacitance"))
        deck = capacitance_deck(f"{name}_a_capacitance", name, netlist, sources, "a", middle)
        plans.append((deck, f"{name} A capacitance, tt", liberty, "pF",
                      lambda lib, sim: within_factor(lib, sim * 1e12, CAPACITANCE_FACTOR),
                      f"within a factor of {CAPACITANCE_FACTOR}"))

    # constraints of A, each tried at a share of its value that must pass and one that must fail
    pin = find_pin(inverter, "A")
    opening, closing = 20.0, 40.0
    constraints = (
        ("setup to P2 fall", read_table(find_timing(pin, "P2", timing_type="setup_falling"), "rise_constraint"),
         highest_0, lambda value: closing - value, "low", ((1.1, True), (0.5, False))),
        ("hold to P2 fall", read_table(find_timing(pin, "P2", timing_type="hold_falling"), "rise_constraint"),
         highest_0, lambda value: closing + value, "high", ((0.5, True), (2.0, False))),
        ("falling setup to P1 fall", read_table(find_timing(pin, "P1", timing_type="non_seq_setup_falling"), "fall_constraint"),
         lowest_1, lambda value: opening - value, "high", ((0.5, True), (2.0, False))),
    )
    for label, table, a_start, moment, wants, trials in constraints:
        value = table.at(0, 0)
        for share, expected in trials:
            deck = inverter_deck(f"inv_t1_{label.split()[0]}_{share:g}".replace(" ", "_"), inverter_netlist,
                                 a_start, moment(value * share), CONSTRAINT_LOAD, levels)
            held_ok = (lambda held, wants=wants: held <= highest_0 if wants == "low" else held >= lowest_1)
            plans.append((deck, f"fq_inv_t1 A {label}, tt, at {share:g} x its value", value, "ns",
                          (lambda lib, sim, expected=expected, held_ok=held_ok: held_ok(sim) is expected),
                          ("Y reads the right value" if expected else "Y reads the wrong value")))
    return plans


def run(netlist_dir, liberty_path, workdir, workers, cold_liberty_path=None):
    plans = checks(netlist_dir, liberty_path)
    if cold_liberty_path is not None:
        plans += cold_checks(netlist_dir, cold_liberty_path, stated_swing(CONFIG))
    outcomes = run_decks([p[0] for p in plans], workdir, workers)
    results = []
    for outcome, (deck, name, liberty, unit, judge, bound) in zip(outcomes, plans):
        if not outcome.ok:
            raise CrossCheckError(outcome.error)
        simulated = next(iter(outcome.figures.values()))
        if deck.figures == ("delay",):
            simulated *= 1e9
        results.append(Comparison(name, liberty, simulated, unit, bound, judge(liberty, simulated)))
    return results


def is_trial(result):
    """A constraint tried at a share of its value, whose simulated figure is the voltage Y reads."""
    return result.name.endswith(" x its value")


def ratio(result):
    """The second simulation over Liberty, or None where it is no ratio of two positive figures."""
    if is_trial(result):
        return None
    simulated = result.simulated * 1e12 if result.unit in ("pF", "pW") else result.simulated
    if result.liberty <= 0 or simulated <= 0:
        return None
    return simulated / result.liberty


def verdict(result, misses=LISTED_MISSES):
    miss = misses.get(result.name)
    if miss is None:
        return "pass" if result.ok else "FAIL"
    if result.ok:
        return "FAIL, listed but passes"
    return "listed miss" if miss.excuses(ratio(result)) else "FAIL, outside its band"


def unlisted_failures(results, misses=LISTED_MISSES):
    """Every comparison that fails the run, listed ones outside their band among them."""
    failed = [r.name for r in results if verdict(r, misses).startswith("FAIL")]
    names = {r.name for r in results}
    failed += [f"{name} (listed, not compared)" for name in misses if name not in names]
    return failed


def report(results, misses=LISTED_MISSES):
    lines = ["| figure | Liberty | second simulation | bound | result |", "|---|---|---|---|---|"]
    for r in results:
        simulated = f"{r.simulated:.4g} ns" if r.unit != "pF" else f"{r.simulated * 1e12:.4g} pF"
        if r.unit == "pW":
            simulated = f"{r.simulated * 1e12:.4g} pW"
        if is_trial(r):
            simulated = f"Y read at {r.simulated:.3f} V"
        lines.append(f"| {r.name} | {r.liberty:.4g} {r.unit} | {simulated} | {r.bound} | {verdict(r, misses)} |")
    listed = [r.name for r in results if r.name in misses]
    if listed:
        lines += ["", "Listed misses:", ""]
        lines += [f"- {name}: {misses[name].reason} Excused only with the {misses[name].bound}." for name in listed]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second simulations of Liberty figures that signoff does not simulate")
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--liberty", default="build/lib/tt/flank_quad_tt.lib")
    parser.add_argument("--cold-liberty", default="build/lib/ss_m40/flank_quad_ss_m40.lib",
                        help="Liberty at ss -40 C, for the leakage of a held 1")
    parser.add_argument("--work", default="build/crosscheck")
    parser.add_argument("--out", default="build/crosscheck/crosscheck.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        results = run(args.netlist_dir, args.liberty, args.work, args.workers, args.cold_liberty)
    except (CrossCheckError, CharacteriseError, LibertyError, LevelError, SimulationError) as problem:
        raise SystemExit(f"crosscheck: {problem}")
    text = report(results)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    failed = unlisted_failures(results)
    if failed:
        raise SystemExit(f"crosscheck: {len(failed)} of {len(results)} comparisons fail: {failed}")


if __name__ == "__main__":
    main()
