import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flank_quad.netlist import NetlistError, read_subckts
from flank_quad.ngspice import DEFAULT_WORKERS, Deck, run_decks
from flank_quad.swing import CHAIN_MHZ, CHAIN_TEMPS, CORNERS, Corner
from flank_quad.waves import WaveError, read_wave


class PhasesError(RuntimeError):
    pass


# the corners, temperatures and clocks of the swing bench's chain
TEMPS = CHAIN_TEMPS
CLOCK_MHZ = CHAIN_MHZ


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple


SOURCE = Cell("fq_ss", ("CLK", "SS1", "SS2", "VDD", "VSS"))
GENERATOR = Cell("fq_cs_x1", ("SS1", "SS2", "P1", "P2", "P3", "P4", "VDD", "VSS"))
PHASES = ("P1", "P2", "P3", "P4")
SIGNALS = ("CLK", "SS1", "SS2", *PHASES)

# fq_reg4 is not drawn yet, so each phase line carries a stand-in load. By
# the tt Liberty, fq_inv_t1 puts 2.7 fF on its top phase and 1.2 fF on its
# control phase. The heaviest line of the slice, P1 with four top phases and
# the capture flop's clock (taken as 1.5 fF a bit), then comes to about
# 17 fF, and the strap over five rows adds a few fF. We take 40 fF, about
# twice that, which leaves room for the block's routing.
PHASE_LOAD = 40e-15

# CLK is an ideal source with 50 ps edges (0 to 100 %) and 50 % duty. Its
# first edge starts at CLOCK_START, and cycle k runs from its k-th 50 % rise
# (k from 1) to the next.
CLOCK_EDGE = 50e-12
CLOCK_START = 1e-9
STEADY_CYCLE = 4
STEP = 1e-12
MAX_STEP = 5e-12

# Start-up
SETTLE_LIMIT = 3
STARTUP_CYCLES = 8
STARTUP_CORNER = "tt"
STARTUP_MAX_STEP = 20e-12
FEEDBACK_NODES = (
    "xgenerator.p2_nor",
    "xgenerator.p2_middle",
    "p2",
    "xgenerator.p4_nor",
    "xgenerator.p4_middle",
    "p4",
)

# From the 50 % rise of CLK, the phases pass these states in this order
SEQUENCE = (
    frozenset({"P4"}),
    frozenset(),
    frozenset({"P2"}),
    frozenset({"P1", "P2"}),
    frozenset({"P2"}),
    frozenset(),
    frozenset({"P4"}),
    frozenset({"P3", "P4"}),
    frozenset({"P4"}),
)

FIGURES = (
    "gap41_ps",
    "gap23_ps",
    "t1_ps",
    "t2_ps",
    "t3_ps",
    "t4_ps",
    "p1_rise_margin_ps",
    "p1_fall_margin_ps",
    "p3_rise_margin_ps",
    "p3_fall_margin_ps",
    "w_ps",
    "w_fall_ps",
)


def period_of(corner):
    return 1e-6 / CLOCK_MHZ[corner.name]


def clock_rise(corner, cycle, starts_high=False):
    period = period_of(corner)
    first = CLOCK_START + CLOCK_EDGE / 2 + (period / 2 if starts_high else 0.0)
    return first + (cycle - 1) * period


def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# Netlists

def load_cell(directory, cell):
    # Flat folders (build/extracted) and one folder per cell (cells/) both work
    candidates = [Path(directory) / f"{cell.name}.spice", Path(directory) / cell.name / f"{cell.name}.spice"]
    path = next((candidate for candidate in candidates if candidate.is_file()), None)
    if path is None:
        raise NetlistError(f"netlist of {cell.name} not found: neither {candidates[0]} nor {candidates[1]} exists")

    subckts = read_subckts(path)
    if cell.name not in subckts:
        raise NetlistError(f"{path}: no .subckt {cell.name}")
    ports = tuple(port.upper() for port in subckts[cell.name].ports)
    if ports != cell.ports:
        raise NetlistError(f"{path}: ports of {cell.name} are {' '.join(ports)}, expected {' '.join(cell.ports)}")

    # An extracted netlist may end in .end, which would end the deck early
    kept = [line for line in path.read_text().splitlines() if line.strip().lower() != ".end"]
    return "\n".join(kept)


def load_netlists(directory):
    return {cell.name: load_cell(directory, cell) for cell in (SOURCE, GENERATOR)}


# Decks

def nodeset_line(corner, initial):
    # Newton from the zero guess fails on this pair at some corners, and the
    # gmin stepping that follows fails too at -40 C and at ss 25 C, which
    # the run treats as an error. A guess of the CLK-low state on the top
    # nets lets gmin stepping through. Nets that .ic sets are left out.
    guess = {"ss1": 0.0, "ss2": 0.0, "p1": 0.0, "p2": 0.0, "p3": 0.0, "p4": corner.vdd}
    for node, _ in initial:
        guess.pop(node, None)
    return ".nodeset " + " ".join(f"v({node})={volts:g}" for node, volts in guess.items())


def clock_source(corner, starts_high):
    period = period_of(corner)
    levels = f"{corner.vdd:g} 0" if starts_high else f"0 {corner.vdd:g}"
    width = period / 2 - CLOCK_EDGE
    return f"Vclk clk 0 pulse({levels} {CLOCK_START:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} {width:.6e} {period:.6e})"


def deck_text(title, corner, temp, netlists, cycles, initial=(), starts_high=False, save_from=0.0, max_step=MAX_STEP):
    # The run goes half a cycle past the last measured cycle, so that the
    # P4 fall which ends its t4 is in the file
    stop = clock_rise(corner, cycles + 1, starts_high) + period_of(corner) / 2
    columns = " ".join(f"v({signal.lower()})" for signal in SIGNALS)
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {temp:g}",
        netlists[SOURCE.name],
        netlists[GENERATOR.name],
        f"Vdd vdd 0 {corner.vdd:g}",
        clock_source(corner, starts_high),
        "Xsource clk ss1 ss2 vdd 0 fq_ss",
        "Xgenerator ss1 ss2 p1 p2 p3 p4 vdd 0 fq_cs_x1",
        *(f"C{phase.lower()} {phase.lower()} 0 {PHASE_LOAD:.6e}" for phase in PHASES),
        nodeset_line(corner, initial),
        *(f".ic v({node})={volts:g}" for node, volts in initial),
        ".control",
        "set wr_singlescale",
        # wrdata keeps six digits by default, which repeats time points past 1 us
        "set numdgt=12",
        "set wr_vecnames",
        f"tran {STEP:.3e} {stop:.6e} {save_from:.6e} {max_step:.3e}",
        f"wrdata wave.txt {columns}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


@dataclass(frozen=True)
class Run:
    deck: Deck
    corner: Corner
    temp: float
    stop: float
    max_step: float = MAX_STEP
    initial: tuple = ()
    starts_high: bool = False


def steady_run(corner, temp, netlists):
    name = f"phases_{corner.name}_{temp_label(temp)}"
    # Saved from one cycle before the measured one
    save_from = clock_rise(corner, STEADY_CYCLE - 1) - CLOCK_EDGE
    text, stop = deck_text(name, corner, temp, netlists, STEADY_CYCLE, save_from=save_from)
    return Run(Deck(name, text, ()), corner, temp, stop)


def startup_states():
    return [tuple(zip(FEEDBACK_NODES, bits)) for bits in itertools.product((0, 1), repeat=len(FEEDBACK_NODES))]


def state_label(state):
    return "".join(str(bit) for _, bit in state)


def clock_label(starts_high):
    return "high" if starts_high else "low"


def startup_run(corner, temp, netlists, state, starts_high):
    name = f"startup_{corner.name}_{temp_label(temp)}_{clock_label(starts_high)}_{state_label(state)}"
    initial = tuple((node, bit * corner.vdd) for node, bit in state)
    text, stop = deck_text(
        name, corner, temp, netlists, STARTUP_CYCLES, initial, starts_high, max_step=STARTUP_MAX_STEP
    )
    return Run(Deck(name, text, ()), corner, temp, stop, STARTUP_MAX_STEP, state, starts_high)


# Waveforms

def column(wave, signal):
    key = f"v({signal.lower()})"
    if key not in wave:
        raise PhasesError(f"waveform has no column {key}")
    return wave[key]


def crossings(times, values, level):
    """Every 50 % crossing as (time, rising), linearly interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after or before > level >= after:
            share = (level - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > before))
    return found


class Edges:
    def __init__(self, wave, level):
        times = wave["time"]
        present = [signal for signal in SIGNALS if f"v({signal.lower()})" in wave]
        self.start = times[0]
        self.level = level
        self.edges = {signal: crossings(times, column(wave, signal), level) for signal in present}
        self.values = {signal: column(wave, signal)[0] for signal in present}

    def of(self, signal):
        if signal not in self.edges:
            raise PhasesError(f"waveform has no column v({signal.lower()})")
        return self.edges[signal]

    def first(self, signal, rising, after):
        for time, direction in self.of(signal):
            if direction == rising and time > after:
                return time
        raise PhasesError(f"{signal} has no {'rising' if rising else 'falling'} edge after {after * 1e9:.4f} ns")

    def risen(self, signal, before):
        """The last rise before a time, or the start of the file for a phase that was high there."""
        rises = [time for time, rising in self.of(signal) if rising and time < before]
        if rises:
            return rises[-1]
        if self.values[signal] > self.level:
            return self.start
        raise PhasesError(f"{signal} has no rising edge before {before * 1e9:.4f} ns")


def gap(edges, falling, following, after):
    """From the fall of one phase to the first rise of the phases that follow it.

    A following phase that rises while the falling phase is still high is
    counted, so an overlap comes out negative.
    """
    fall = edges.first(falling, False, after)
    rise = edges.risen(falling, fall)
    first = min(edges.first(phase, True, rise) for phase in following)
    return first - fall


def cycle_figures(edges, anchor):
    """Figures of the cycle whose CLK rises (50 %) at anchor, in ps."""
    gap41 = gap(edges, "P4", ("P1", "P2"), anchor)
    gap23 = gap(edges, "P2", ("P3", "P4"), anchor)

    rise_4_before = edges.risen("P4", edges.first("P4", False, anchor))
    rise_1 = edges.first("P1", True, rise_4_before)
    rise_2 = edges.first("P2", True, rise_4_before)
    fall_1 = edges.first("P1", False, rise_1)
    fall_2 = edges.first("P2", False, rise_2)
    rise_3 = edges.first("P3", True, rise_2)
    rise_4 = edges.first("P4", True, rise_2)

    fall_3 = edges.first("P3", False, rise_3)
    fall_4_after = edges.first("P4", False, rise_4)

    rise_ss1 = edges.first("SS1", True, anchor)
    rise_ss2 = edges.first("SS2", True, rise_ss1)
    fall_ss1 = edges.first("SS1", False, rise_ss1)
    fall_ss2 = edges.first("SS2", False, fall_ss1)

    seconds = {
        "gap23_ps": gap23,
        "gap41_ps": gap41,
        "t1_ps": min(fall_1, fall_2) - max(rise_1, rise_2),
        "t2_ps": fall_2 - fall_1,
        "t3_ps": min(fall_3, fall_4_after) - max(rise_3, rise_4),
        "t4_ps": fall_4_after - fall_3,
        "p1_rise_margin_ps": rise_1 - rise_2,
        "p1_fall_margin_ps": fall_2 - fall_1,
        "p3_rise_margin_ps": rise_3 - rise_4,
        "p3_fall_margin_ps": fall_4_after - fall_3,
        "w_ps": rise_ss2 - rise_ss1,
        "w_fall_ps": fall_ss2 - fall_ss1,
    }
    return {name: value * 1e12 for name, value in seconds.items()}


def states_between(edges, begin, end):
    """The sequence of sets of high phases from begin to end, repeats merged."""
    events = []
    high = set()
    for phase in PHASES:
        state = edges.values[phase] > edges.level
        for time, rising in edges.of(phase):
            if time >= begin:
                break
            state = rising
        if state:
            high.add(phase)
        events += [(time, rising, phase) for time, rising in edges.of(phase) if begin <= time < end]

    sequence = [frozenset(high)]
    for _, rising, phase in sorted(events):
        if rising:
            high.add(phase)
        else:
            high.discard(phase)
        if frozenset(high) != sequence[-1]:
            sequence.append(frozenset(high))
    return tuple(sequence)


def settled_after(edges, rises):
    """The last wrong cycle, 0 when every cycle is right, None when the last cycle is wrong.

    rises holds the 50 % rises of CLK, one more than there are cycles.
    """
    right = [states_between(edges, begin, end) == SEQUENCE for begin, end in zip(rises, rises[1:])]
    if not right:
        raise PhasesError("no whole CLK cycle to judge")
    if not right[-1]:
        return None
    wrong = [cycle for cycle, ok in enumerate(right, start=1) if not ok]
    return max(wrong, default=0)


# Bench

@dataclass
class Results:
    netlist_dir: Path
    steady: dict = field(default_factory=dict)
    startup: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def measure_steady(run, folder):
    wave = read_wave(folder / "wave.txt", run.stop, run.max_step)
    return cycle_figures(Edges(wave, run.corner.vdd / 2), clock_rise(run.corner, STEADY_CYCLE))


def measure_startup(run, folder):
    wave = read_wave(folder / "wave.txt", run.stop, run.max_step)
    rises = [clock_rise(run.corner, cycle, run.starts_high) for cycle in range(1, STARTUP_CYCLES + 2)]
    return settled_after(Edges(wave, run.corner.vdd / 2), rises)


def run_bench(netlist_dir, workdir, workers, corners, temps, steady=True, startup=True):
    netlists = load_netlists(netlist_dir)
    results = Results(Path(netlist_dir))
    runs = []
    if steady:
        runs += [steady_run(CORNERS[name], temp, netlists) for name in corners for temp in temps]
    if startup:
        corner = CORNERS[STARTUP_CORNER]
        for starts_high in (False, True):
            runs += [startup_run(corner, corner.temp, netlists, state, starts_high) for state in startup_states()]

    by_name = {run.deck.name: run for run in runs}
    for outcome in run_decks([run.deck for run in runs], workdir, workers):
        run = by_name[outcome.name]
        if not outcome.ok:
            results.failures.append(outcome.error)
            continue
        try:
            if run.initial:
                key = (clock_label(run.starts_high), state_label(run.initial))
                results.startup[key] = measure_startup(run, outcome.folder)
            else:
                results.steady[(run.corner.name, run.temp)] = measure_steady(run, outcome.folder)
        except (PhasesError, WaveError) as problem:
            results.failures.append(f"{run.deck.name}: {problem}")

    for (clock, label), cycle in sorted(results.startup.items()):
        if cycle is None or cycle > SETTLE_LIMIT:
            seen = "never settles" if cycle is None else f"settles only after cycle {cycle}"
            results.failures.append(f"start-up with CLK {clock} from state {label} {seen}, the limit is {SETTLE_LIMIT}")
    return results


# Output

def figure_lines(results):
    lines = []
    for (corner, temp), figures in results.steady.items():
        lines.append(f"phases {corner} {temp:g} C {CLOCK_MHZ[corner]} MHz")
        lines += [f"{name} = {figures[name]:.2f}" for name in FIGURES]
    if results.startup:
        cycles = list(results.startup.values())
        settled = [cycle for cycle in cycles if cycle is not None and cycle <= SETTLE_LIMIT]
        lines.append(f"start-up {STARTUP_CORNER}, {len(cycles)} runs")
        lines.append(f"startup_unsettled = {len(cycles) - len(settled)}")
        if settled:
            lines.append(f"startup_cycles = {max(settled)}")
    return lines


def picoseconds(figures, name):
    return "failed" if figures is None else f"{figures[name]:.1f}"


def results_text(results, command, corners, temps, startup):
    clocked = list(dict.fromkeys([*corners, *([STARTUP_CORNER] if startup else [])]))
    clocks = ", ".join(f"{CLOCK_MHZ[corner]} MHz at {corner}" for corner in clocked)
    lines = [
        "# Phases bench results",
        "",
        f"Netlists from `{results.netlist_dir}`, made by `{command}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| load on each phase line | {PHASE_LOAD * 1e15:g} fF |",
        f"| CLK | {clocks}, 50 % duty, {CLOCK_EDGE * 1e12:g} ps edges (0 to 100 %) |",
        f"| measured cycle | {STEADY_CYCLE} |",
        "",
    ]
    if corners:
        lines += [
            "## Gaps, slots and w",
            "",
            "All times run between 50 % points, in ps. gap41 runs from the fall of P4 to the first rise of P1 or P2, "
            "and gap23 from the fall of P2 to the first rise of P3 or P4, so an overlap is negative. t1 (t3) is the "
            "time P1 and P2 (P3 and P4) are both high, and t2 (t4) runs from the fall of P1 (P3) to the fall of P2 "
            "(P4). The rise margin of P1 is its rise less that of P2, and its fall margin the fall of P2 less that "
            "of P1, and likewise for P3 in P4. w runs from the rise of SS1 to the rise of SS2, and w (falling) "
            "between their falls. The sign-off judges the gaps by the rows gap23 and gap41 of the specification.",
            "",
            "| corner | temp (C) | gap41 | gap23 | t1 | t2 | t3 | t4 | P1 rise margin | P1 fall margin "
            "| P3 rise margin | P3 fall margin | w | w (falling) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for corner in corners:
            for temp in temps:
                figures = results.steady.get((corner, temp))
                cells = " | ".join(picoseconds(figures, name) for name in FIGURES)
                lines.append(f"| {corner} | {temp:g} | {cells} |")
        lines.append("")

    if startup:
        lines += [
            "## Start-up",
            "",
            f"fq_cs_x1 starts from every combination of {', '.join(FEEDBACK_NODES)} (set by .ic, a 1 being VDD), "
            f"at {STARTUP_CORNER} {CORNERS[STARTUP_CORNER].temp:g} C, with CLK low or high at the start and its "
            f"first edge at {CLOCK_START * 1e9:g} ns. "
            "A cycle runs from one 50 % rise of CLK to the next and is right when the phases pass through exactly "
            "P4, none, P2, P1 and P2, P2, none, P4, P3 and P4, P4. The table gives the last wrong cycle "
            f"(0 when every cycle is right) over {STARTUP_CYCLES} cycles, and the limit is {SETTLE_LIMIT}.",
            "",
            "| state | CLK low at start | CLK high at start |",
            "|---|---|---|",
        ]
        for state in startup_states():
            label = state_label(state)
            cells = []
            for starts_high in (False, True):
                key = (clock_label(starts_high), label)
                cycle = results.startup.get(key, "failed")
                cells.append("never" if cycle is None else str(cycle))
            lines.append(f"| {label} | {' | '.join(cells)} |")
        lines.append("")

    if results.failures:
        lines += ["## Runs that failed", ""]
        lines += [f"- {failure}" for failure in results.failures]
        lines.append("")
    return "\n".join(lines)


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m flank_quad.phases", description="Phases bench of fq_ss driving fq_cs_x1"
    )
    parser.add_argument("--netlist-dir", required=True, type=Path, help="folder holding fq_ss and fq_cs_x1 netlists")
    parser.add_argument("--out", required=True, type=Path, help="results file (Markdown)")
    parser.add_argument("--work", type=Path, default=Path("build/phases"), help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--case", choices=("all", "steady", "startup"), default="all")
    parser.add_argument("--corner", nargs="+", choices=tuple(CORNERS), default=list(CORNERS))
    parser.add_argument("--temp", nargs="+", type=float, default=list(TEMPS))
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parse_arguments(arguments)
    steady = options.case in ("all", "steady")
    startup = options.case in ("all", "startup")
    try:
        results = run_bench(
            options.netlist_dir, options.work, options.workers, options.corner, options.temp, steady, startup
        )
    except NetlistError as problem:
        print(f"phases: {problem}", file=sys.stderr)
        return 2

    for line in figure_lines(results):
        print(line)
    command = " ".join(["python -m flank_quad.phases", *arguments])
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(results_text(results, command, options.corner if steady else [], options.temp, startup))
    print(f"phases: results written to {options.out}")
    for failure in results.failures:
        print(f"phases: failed: {failure}", file=sys.stderr)
    return 1 if results.failures else 0


if __name__ == "__main__":
    sys.exit(main())
