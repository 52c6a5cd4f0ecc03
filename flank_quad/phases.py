import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from flank_quad.clocks import ClockError, read_block_clocks
from flank_quad.levels import CONFIG, LevelError, stated_swing
from flank_quad.netlist import NetlistError, logical_lines, read_subckts
from flank_quad.ngspice import DEFAULT_WORKERS, Deck, run_decks
from flank_quad.swing import CHAIN_MHZ, CHAIN_TEMPS, CORNERS, Corner
from flank_quad.waves import WaveError, crossings, read_wave


class PhasesError(RuntimeError):
    pass


# the corners, temperatures and rated clocks of the swing bench's chain
TEMPS = CHAIN_TEMPS
RATED_MHZ = CHAIN_MHZ

SHORT_SLOTS = Path("benches/short_slots.toml")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple


SOURCE = Cell("fq_ss", ("CLK", "REF", "SS1", "SS2", "VDD", "VSS"))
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

# The slots are measured at a slow clock first, since the replicas in fq_ss
# hold SS2 for as long as the slowest gates need and CLK low must outlast
# w3, which is longest at ss -40 C. The signoff deck runs at the same clock.
# A cycle whose SS2 edge comes only after the next SS1 edge fails the run,
# so a clock that is too fast cannot pass unseen.
SLOW_PERIOD = 100e-9

# Start-up
SETTLE_LIMIT = 3
STARTUP_CYCLES = 8
STARTUP_CORNER = "tt"
# Start-up runs at 33 MHz, where CLK low still outlasts w3 at tt 25 C. At a
# 20 ps max step a start-up run from the settled state broke the phase
# sequence in every cycle, and 10 ps gave the same clean runs as the 5 ps of
# the steady case in half the time.
STARTUP_PERIOD = 30e-9
STARTUP_MAX_STEP = 10e-12
# The waveform keeps one sample every STARTUP_SAMPLE, which still orders
# phase edges that lie a few hundred ps apart, so that each file stays at a
# few MB.
STARTUP_SAMPLE = 10e-12
FEEDBACK_NODES = (
    "xgenerator.p2_nor",
    "xgenerator.p2_middle",
    "p2",
    "xgenerator.p4_nor",
    "xgenerator.p4_middle",
    "p4",
)
SOURCE_NODES = (
    "xsource.slot_low",
    "xsource.slot_high",
    "xsource.first_node",
    "xsource.third_node",
)
STARTUP_NODES = (*FEEDBACK_NODES, *SOURCE_NODES)

# Every combination of the ten nodes would take 2048 runs. Each cell's nodes
# therefore go through every combination while the other cell starts from
# the state that it settles to with CLK low.
FEEDBACK_REST = (0, 1, 0, 1, 0, 1)
SOURCE_REST = (1, 0, 1, 0)

# Newton from the zero guess fails on this pair at some corners, and the
# gmin stepping that follows fails too at -40 C and at ss 25 C, which the
# run treats as an error. A guess of the CLK-low state lets gmin stepping
# through: the top nets, the slot latch holding SS2 low and both replica
# nodes at VDD. Values are in units of VDD.
GUESS = {
    "ss1": 0,
    "ss2": 0,
    "p1": 0,
    "p2": 0,
    "p3": 0,
    "p4": 1,
    "xsource.slot_low": 1,
    "xsource.slot_high": 0,
    "xsource.first_node": 1,
    "xsource.third_node": 1,
}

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
    "w1_ps",
    "w3_ps",
)
FACTORS = ("t1_factor", "t3_factor")
GAPS = ("gap23_ps", "gap41_ps")

# the slots that grow with the half cycle, and how often a point runs again
# at a lower clock when they fall short at the block clock
LONG_SLOTS = ("t2_ps", "t4_ps")
BLOCK_TRIES = 3

# the spec rows of the gaps, whose limits the bench also applies
GAP_ROWS = {"gap23_ps": "phases.gap23_ps", "gap41_ps": "phases.gap41_ps"}


def clock_rise(period, cycle, starts_high=False):
    first = CLOCK_START + CLOCK_EDGE / 2 + (period / 2 if starts_high else 0.0)
    return first + (cycle - 1) * period


def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def point_name(corner, temp):
    return f"{corner}_{temp_label(temp)}"


def all_points():
    return [(corner, temp) for corner in CORNERS for temp in TEMPS]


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


def cell_nets(text, name):
    """The lower-case nets that the devices, resistors and capacitors of one subcircuit touch."""
    nets = set()
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name.lower()
            if inside:
                nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xmrc":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            # the last word of an X or M line is its model, of an R or C line its value
            nets.update(nodes[:-1])
    return nets


def check_startup_nodes(netlists):
    # ngspice ignores an .ic on a net that does not exist, which would leave
    # the start state unset without a word
    instances = {"xsource": SOURCE.name, "xgenerator": GENERATOR.name}
    for node in STARTUP_NODES:
        instance, _, net = node.rpartition(".")
        if not instance:
            continue
        cell = instances[instance]
        if net not in cell_nets(netlists[cell], cell):
            raise NetlistError(f"the start-up case sets net {net} of {cell}, which its netlist does not have")


# Limits and works

def number(value):
    # TOML's true and false are Python ints, and nan and inf are floats
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise PhasesError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise PhasesError(f"{path}: not valid TOML: {problem}") from None


@dataclass(frozen=True)
class Works:
    """The longest work of each slot at one point, in seconds."""

    t1: float
    t3: float
    evaluate: float


# w1_ns of the sizing sweep is the t1 work and w3_ns the t3 work of a block with fq_nand3_t2
WORK_KEYS = {"w1_ns": "t1", "w3_ns": "t3", "evaluate_ns": "evaluate"}


def read_works(path=SHORT_SLOTS, points=None):
    tables = read_toml(path, "short-slot file (the sizing sweep writes it)")
    works = {}
    for corner, temp in points or all_points():
        point = point_name(corner, temp)
        table = tables.get(point)
        if not isinstance(table, dict):
            raise PhasesError(f"{path}: no table [{point}]")
        values = {}
        for key, name in WORK_KEYS.items():
            if key not in table:
                raise PhasesError(f"{path}: [{point}] has no {key}")
            value = table[key]
            if not number(value) or value <= 0:
                raise PhasesError(f"{path}: [{point}] {key} must be a positive number of ns, got {value!r}")
            values[name] = value * 1e-9
        works[(corner, temp)] = Works(**values)
    return works


def read_gap_limits(config=CONFIG):
    """The least gap of each spec row, in ps, from the configuration and the file it includes."""
    table = read_toml(config, "sign-off configuration")
    specs = list(table.get("spec", []))
    include = table.get("include")
    if include is not None:
        # The include is named from the project's root, which holds the signoff folder
        candidates = [Path(include), Path(config).resolve().parent.parent / include]
        path = next((candidate for candidate in candidates if candidate.is_file()), candidates[0])
        specs += read_toml(path, f"limits file included by {config}").get("spec", [])
    limits = {}
    for figure, row in GAP_ROWS.items():
        found = [spec for spec in specs if isinstance(spec, dict) and spec.get("figure") == row]
        if len(found) != 1:
            raise PhasesError(f"{config}: needs one spec row for {row}, found {len(found)}")
        least = found[0].get("min")
        if not number(least):
            raise PhasesError(f"{config}: the spec row for {row} has no numeric min")
        limits[figure] = float(least)
    return limits


# Decks

def node_guess(initial, vdd):
    guess = {node: share * vdd for node, share in GUESS.items()}
    for node, _ in initial:
        guess.pop(node, None)
    return guess


def nodeset_line(corner, initial=()):
    guess = node_guess(initial, corner.vdd)
    return ".nodeset " + " ".join(f"v({node})={volts:g}" for node, volts in guess.items())


def clock_source(vdd, period, starts_high=False):
    levels = f"{vdd} 0" if starts_high else f"0 {vdd}"
    width = period / 2 - CLOCK_EDGE
    return f"Vclk clk 0 pulse({levels} {CLOCK_START:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} {width:.6e} {period:.6e})"


def instance_lines(lowest_1):
    return [
        f"Vref ref 0 {lowest_1:g}",
        "Xsource clk ref ss1 ss2 vdd 0 fq_ss",
        "Xgenerator ss1 ss2 p1 p2 p3 p4 vdd 0 fq_cs_x1",
    ]


@dataclass(frozen=True)
class Run:
    deck: Deck
    corner: Corner
    temp: float
    period: float
    stop: float
    # the longest spacing of the saved points
    spacing: float = MAX_STEP
    initial: tuple = ()
    starts_high: bool = False

    @property
    def point(self):
        return (self.corner.name, self.temp)


def deck_text(title, corner, temp, netlists, lowest_1, period, cycles, initial=(), starts_high=False,
              save_from=0.0, sample=None, max_step=MAX_STEP):
    # The run goes half a cycle past the last measured cycle, so that the
    # P4 fall which ends its t4 and the next SS1 rise are in the file
    stop = clock_rise(period, cycles + 1, starts_high) + period / 2
    columns = " ".join(f"v({signal.lower()})" for signal in SIGNALS)
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {temp:g}",
        netlists[SOURCE.name],
        netlists[GENERATOR.name],
        f"Vdd vdd 0 {corner.vdd:g}",
        clock_source(f"{corner.vdd:g}", period, starts_high),
        *instance_lines(lowest_1),
        *(f"C{phase.lower()} {phase.lower()} 0 {PHASE_LOAD:.6e}" for phase in PHASES),
        nodeset_line(corner, initial),
        *(f".ic v({node})={volts:g}" for node, volts in initial),
        # interp keeps only the points of the tran step
        *([".option interp"] if sample else []),
        ".control",
        "set wr_singlescale",
        # wrdata keeps six digits by default, which repeats time points past 1 us
        "set numdgt=12",
        "set wr_vecnames",
        f"tran {sample or STEP:.3e} {stop:.6e} {save_from:.6e} {max_step:.3e}",
        f"wrdata wave.txt {columns}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def steady_run(corner, temp, netlists, lowest_1, period=SLOW_PERIOD, kind="slow"):
    name = f"{kind}_{corner.name}_{temp_label(temp)}"
    if kind == "block":
        name += f"_{round(1e-6 / period)}mhz"
    # Saved from one cycle before the measured one
    save_from = clock_rise(period, STEADY_CYCLE - 1) - CLOCK_EDGE
    text, stop = deck_text(name, corner, temp, netlists, lowest_1, period, STEADY_CYCLE, save_from=save_from)
    return Run(Deck(name, text, ()), corner, temp, period, stop)


def startup_states(cells="all"):
    """fq_cs_x1's feedback nodes in every combination, then fq_ss's nodes, or with cells="fq_ss" the latter alone."""
    states = []
    if cells == "all":
        states += [(*bits, *SOURCE_REST) for bits in itertools.product((0, 1), repeat=len(FEEDBACK_NODES))]
    elif cells != SOURCE.name:
        raise PhasesError(f"start-up states of {cells!r}: give all or {SOURCE.name}")
    else:
        states.append((*FEEDBACK_REST, *SOURCE_REST))
    states += [
        (*FEEDBACK_REST, *bits)
        for bits in itertools.product((0, 1), repeat=len(SOURCE_NODES))
        if bits != SOURCE_REST
    ]
    return [tuple(zip(STARTUP_NODES, bits)) for bits in states]


def state_label(state):
    bits = "".join(str(bit) for _, bit in state)
    return f"{bits[:len(FEEDBACK_NODES)]}_{bits[len(FEEDBACK_NODES):]}"


def clock_label(starts_high):
    return "high" if starts_high else "low"


def startup_run(corner, temp, netlists, lowest_1, state, starts_high):
    name = f"startup_{corner.name}_{temp_label(temp)}_{clock_label(starts_high)}_{state_label(state)}"
    initial = tuple((node, bit * corner.vdd) for node, bit in state)
    text, stop = deck_text(
        name, corner, temp, netlists, lowest_1, STARTUP_PERIOD, STARTUP_CYCLES, initial, starts_high,
        sample=STARTUP_SAMPLE, max_step=STARTUP_MAX_STEP,
    )
    return Run(Deck(name, text, ()), corner, temp, STARTUP_PERIOD, stop, STARTUP_SAMPLE, state, starts_high)


# Signoff deck

def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def ps(seconds):
    return f"{seconds * 1e12:.6g}p"


def signoff_deck(config=CONFIG):
    """benches/phases.spice, which signoff runs at each corner with the corner's supply as {vdd}."""
    try:
        _, lowest_1 = stated_swing(config)
    except LevelError as problem:
        raise PhasesError(str(problem)) from None
    period = SLOW_PERIOD
    # P4 rises after the CLK fall of the cycle before the measured one
    search = clock_rise(period, STEADY_CYCLE - 1) + period / 2
    save_from = search - CLOCK_START
    stop = CLOCK_START + STEADY_CYCLE * period
    guess = " ".join(f"v({node})={'{vdd}' if share else 0}" for node, share in GUESS.items())
    first = clock_rise(period, 1) * 1e9
    start = clock_rise(period, STEADY_CYCLE) * 1e9
    fall = start + period / 2 * 1e9
    lines = [
        "* phases: written by python -m flank_quad.phases --deck benches/phases.spice from signoff/fq.toml, "
        "do not edit",
        "",
        f"* fq_ss driving fq_cs_x1, gap23 and gap41 of CLK cycle {STEADY_CYCLE}. CLK runs at {1e-6 / period:g} MHz at "
        "every corner,",
        "* since the gaps hardly depend on the period and CLK low must outlast w3, which the replica",
        f"* of fq_nand3_t2 in fq_ss makes longest at ss -40 C. Its first 50 % rise is at {first:g} ns, so cycle "
        f"{STEADY_CYCLE}",
        f"* starts at {start:g} ns and its CLK falls at {fall:g} ns. REF is held at the lowest 1.",
        "",
        "* supply, REF and CLK",
        "Vdd vdd 0 {vdd}",
        f"Vclk clk 0 pulse(0 {{vdd}} {ns(CLOCK_START)} {ps(CLOCK_EDGE)} {ps(CLOCK_EDGE)} "
        f"{ns(period / 2 - CLOCK_EDGE)} {ns(period)})",
        "",
        "* phase cells",
        *instance_lines(lowest_1),
        "",
        "* stand-in load of each phase line until fq_reg4 is drawn",
        *(f"C{phase.lower()} {phase.lower()} 0 {PHASE_LOAD * 1e15:g}f" for phase in PHASES),
        "",
        "* Newton from the zero guess fails on this pair at some corners, and so does the gmin stepping that",
        "* follows it. A guess of the CLK-low state on the top nets, the slot latch and the replica nodes lets",
        "* the operating point through.",
        f".nodeset {guess}",
        "",
        ".control",
        f"tran {ps(STEP)} {ns(stop)} {ns(save_from)} {ps(MAX_STEP)}",
        "let half = v(vdd)[0] / 2",
        "",
        "* gap41",
        f"* P4 rose after the CLK fall of cycle {STEADY_CYCLE - 1}. P1 and P2 are searched from that rise, so an "
        "overlap comes out negative.",
        f"meas tran p4_rise when v(p4)=$&half rise=1 td={ns(search)}",
        "meas tran p4_fall when v(p4)=$&half fall=1 td=$&p4_rise",
        "meas tran p1_rise when v(p1)=$&half rise=1 td=$&p4_rise",
        "meas tran p2_rise when v(p2)=$&half rise=1 td=$&p4_rise",
        "let first = p1_rise",
        "if p2_rise < p1_rise",
        "  let first = p2_rise",
        "end",
        "let gap41_ps = (first - p4_fall) * 1e12",
        "print gap41_ps",
        "",
        "* gap23",
        "meas tran p2_fall when v(p2)=$&half fall=1 td=$&p2_rise",
        "meas tran p3_rise when v(p3)=$&half rise=1 td=$&p2_rise",
        "meas tran p4_next when v(p4)=$&half rise=1 td=$&p2_rise",
        "let first = p3_rise",
        "if p4_next < p3_rise",
        "  let first = p4_next",
        "end",
        "let gap23_ps = (first - p2_fall) * 1e12",
        "print gap23_ps",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Waveforms

def column(wave, signal):
    key = f"v({signal.lower()})"
    if key not in wave:
        raise PhasesError(f"waveform has no column {key}")
    return wave[key]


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

    # SS2 must move inside the half of SS1 that started it, or the replica
    # has not finished before the next CLK edge
    rise_ss1 = edges.first("SS1", True, anchor)
    fall_ss1 = edges.first("SS1", False, rise_ss1)
    next_ss1 = edges.first("SS1", True, fall_ss1)
    rise_ss2 = edges.first("SS2", True, rise_ss1)
    fall_ss2 = edges.first("SS2", False, fall_ss1)
    if rise_ss2 >= fall_ss1:
        raise PhasesError(f"SS2 rises only after SS1 falls at {fall_ss1 * 1e9:.4f} ns, so w1 does not fit in CLK high")
    if fall_ss2 >= next_ss1:
        raise PhasesError(
            f"SS2 falls only after SS1 rises again at {next_ss1 * 1e9:.4f} ns, so w3 does not fit in CLK low"
        )

    seconds = {
        "gap41_ps": gap41,
        "gap23_ps": gap23,
        "t1_ps": min(fall_1, fall_2) - max(rise_1, rise_2),
        "t2_ps": fall_2 - fall_1,
        "t3_ps": min(fall_3, fall_4_after) - max(rise_3, rise_4),
        "t4_ps": fall_4_after - fall_3,
        "w1_ps": rise_ss2 - rise_ss1,
        "w3_ps": fall_ss2 - fall_ss1,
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


# Budgets and the block clock

def factors(figures, works):
    return {
        "t1_factor": figures["t1_ps"] / (works.t1 * 1e12),
        "t3_factor": figures["t3_ps"] / (works.t3 * 1e12),
    }


def picoseconds_of(seconds):
    # The works come in ns with three decimals, so 1.0e-9 s is 1000 ps and
    # not a hair above it
    return round(seconds * 1e12, 6)


def budgets(works):
    """Each slot's figure, what it must cover and the least time, in ps."""
    return (
        ("t1_ps", "the t1 work", picoseconds_of(works.t1)),
        ("t3_ps", "the t3 work", picoseconds_of(works.t3)),
        ("t2_ps", "the slowest type 1 evaluate", picoseconds_of(works.evaluate)),
        ("t4_ps", "the slowest type 3 evaluate", picoseconds_of(works.evaluate)),
    )


def shortfalls(figures, works):
    """How far each slot falls short of its least time, in ps, for the slots that do."""
    return {name: least - figures[name] for name, _, least in budgets(works) if figures[name] < least}


def gap_failures(figures, gap_limits):
    return [
        f"{name.removesuffix('_ps')} of {figures[name]:.1f} ps is below {gap_limits[name]:g} ps"
        for name in GAPS
        if figures[name] < gap_limits[name]
    ]


def budget_failures(figures, works, gap_limits):
    failures = [
        f"{name.removesuffix('_ps')} of {figures[name]:.1f} ps is short of {covers}, {least:.1f} ps"
        for name, covers, least in budgets(works)
        if figures[name] < least
    ]
    return failures + gap_failures(figures, gap_limits)


def halves(figures, works):
    """The first and second half cycle that a block needs, in seconds."""
    first = (figures["gap41_ps"] + figures["t1_ps"]) * 1e-12 + works.evaluate
    second = (figures["gap23_ps"] + figures["t3_ps"]) * 1e-12 + works.evaluate
    return first, second


def highest_mhz(figures, works, rated):
    return min(rated, 0.5e-6 / max(halves(figures, works)))


def whole_mhz(mhz):
    # A clock that comes out a hair under a whole MHz from rounding keeps it
    return math.floor(mhz + 1e-9)


def next_mhz(mhz, short):
    """The whole-MHz clock whose half cycle is longer by short (ps), at least 1 MHz below mhz."""
    half = 0.5e-6 / mhz + short * 1e-12
    return min(mhz - 1, whole_mhz(0.5e-6 / half))


def slowest_points(clocks):
    """The least clock of each corner over its temperatures, as (mhz, temp)."""
    found = {}
    for (corner, temp), mhz in clocks.items():
        if corner not in found or mhz < found[corner][0]:
            found[corner] = (mhz, temp)
    return found


def longest_w3(points):
    """The longest w3 over the points measured at the slow clock, as (ps, point)."""
    found = None
    for key, point in points.items():
        if point.slow is not None and (found is None or point.slow["w3_ps"] > found[0]):
            found = (point.slow["w3_ps"], key)
    return found


# Bench

@dataclass
class Point:
    corner: str
    temp: float
    slow: dict | None = None
    mhz: float | None = None
    block_mhz: int | None = None
    block: dict | None = None
    # clocks tried before block_mhz, each with the ps by which slots fell short there
    tries: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def name(self):
        return point_name(self.corner, self.temp)

    @property
    def reached(self):
        """The whole-MHz clock at which the block run met every budget, or None."""
        if self.block is None or self.failures:
            return None
        return self.block_mhz


@dataclass
class Results:
    netlist_dir: Path
    points: dict = field(default_factory=dict)
    startup: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    startup_cells: str = "all"

    @property
    def reached(self):
        return {key: point.reached for key, point in self.points.items() if point.reached is not None}


def measure_steady(run, folder):
    wave = read_wave(folder / "wave.txt", run.stop, run.spacing)
    return cycle_figures(Edges(wave, run.corner.vdd / 2), clock_rise(run.period, STEADY_CYCLE))


def measure_startup(run, folder):
    wave = read_wave(folder / "wave.txt", run.stop, run.spacing)
    rises = [clock_rise(run.period, cycle, run.starts_high) for cycle in range(1, STARTUP_CYCLES + 2)]
    return settled_after(Edges(wave, run.corner.vdd / 2), rises)


def simulate(runs, workdir, workers, measure):
    """Each run's measurement, or the reason it has none."""
    by_name = {run.deck.name: run for run in runs}
    found = {}
    for outcome in run_decks([run.deck for run in runs], workdir, workers):
        run = by_name[outcome.name]
        if not outcome.ok:
            found[run.deck.name] = (run, None, outcome.error)
            continue
        try:
            found[run.deck.name] = (run, measure(run, outcome.folder), None)
        except (PhasesError, WaveError) as problem:
            found[run.deck.name] = (run, None, f"{run.deck.name}: {problem}")
    return [found[run.deck.name] for run in runs]


def judge_point(point, figures, works, gap_limits, where):
    point.failures += [f"{point.name} at {where}: {failure}" for failure in budget_failures(figures, works, gap_limits)]


def run_steady(netlists, lowest_1, workdir, workers, points, works, gap_limits):
    found = {key: Point(*key) for key in points}

    # at the slow clock
    slow = [steady_run(CORNERS[corner], temp, netlists, lowest_1) for corner, temp in points]
    for run, figures, error in simulate(slow, Path(workdir) / "slow", workers, measure_steady):
        point = found[run.point]
        if figures is None:
            point.failures.append(error)
            continue
        point.slow = dict(figures, **factors(figures, works[run.point]))
        judge_point(point, figures, works[run.point], gap_limits, f"{1e-6 / run.period:g} MHz")
        point.mhz = highest_mhz(figures, works[run.point], RATED_MHZ[run.corner.name])

    # again at the block clock, rounded down to a whole MHz
    pending = {}
    for key, point in found.items():
        if point.mhz is None or point.failures:
            continue
        if whole_mhz(point.mhz) < 1:
            point.failures.append(f"{point.name}: the block clock of {point.mhz:.3f} MHz is below 1 MHz")
            continue
        pending[key] = whole_mhz(point.mhz)

    # The formula leaves out the rise of P1 after P2 and of P3 after P4, so
    # t2 or t4 can come out short of the evaluate at its clock. Such a point
    # runs again with its half cycle longer by the shortfall, since t2 and t4
    # grow with the half cycle and nothing else in it does.
    for attempt in range(1, BLOCK_TRIES + 1):
        if not pending:
            break
        runs = [
            steady_run(CORNERS[corner], temp, netlists, lowest_1, 1e-6 / mhz, "block")
            for (corner, temp), mhz in pending.items()
        ]
        tried, pending = pending, {}
        for run, figures, error in simulate(runs, Path(workdir) / "block", workers, measure_steady):
            point = found[run.point]
            point.block_mhz = tried[run.point]
            if figures is None:
                point.failures.append(error)
                continue
            failures = budget_failures(figures, works[run.point], gap_limits)
            if not failures:
                point.block = figures
                continue
            short = shortfalls(figures, works[run.point])
            lower = next_mhz(point.block_mhz, max(short.values(), default=0.0))
            if attempt < BLOCK_TRIES and short and set(short) <= set(LONG_SLOTS) and lower >= 1 and not gap_failures(
                    figures, gap_limits):
                point.tries.append((point.block_mhz, short))
                pending[run.point] = lower
                continue
            point.failures += [f"{point.name} at {point.block_mhz} MHz: {failure}" for failure in failures]
    return found


def run_startup(netlists, lowest_1, workdir, workers, cells="all"):
    check_startup_nodes(netlists)
    corner = CORNERS[STARTUP_CORNER]
    runs = [
        startup_run(corner, corner.temp, netlists, lowest_1, state, starts_high)
        for starts_high in (False, True)
        for state in startup_states(cells)
    ]
    found = {}
    failures = []
    for run, cycle, error in simulate(runs, workdir, workers, measure_startup):
        if error:
            failures.append(error)
            continue
        found[(clock_label(run.starts_high), state_label(run.initial))] = cycle
    for (clock, label), cycle in sorted(found.items()):
        if cycle is None or cycle > SETTLE_LIMIT:
            seen = "never settles" if cycle is None else f"settles only after cycle {cycle}"
            failures.append(f"start-up with CLK {clock} from state {label} {seen}, the limit is {SETTLE_LIMIT}")
    return found, failures


def run_bench(netlist_dir, workdir, workers, corners, temps, steady=True, startup=True, short_slots=SHORT_SLOTS,
              config=CONFIG, startup_cells="all"):
    netlists = load_netlists(netlist_dir)
    try:
        _, lowest_1 = stated_swing(config)
    except LevelError as problem:
        raise PhasesError(str(problem)) from None
    results = Results(Path(netlist_dir))
    if steady:
        points = [(corner, temp) for corner in corners for temp in temps]
        works = read_works(short_slots, points)
        gap_limits = read_gap_limits(config)
        results.points = run_steady(netlists, lowest_1, Path(workdir), workers, points, works, gap_limits)
        results.failures += [failure for point in results.points.values() for failure in point.failures]
    if startup:
        results.startup_cells = startup_cells
        results.startup, failures = run_startup(netlists, lowest_1, Path(workdir), workers, startup_cells)
        results.failures += failures
    return results


# Block clocks file

def clocks_text(results, command):
    lines = [
        f"# Written by `{command}` (flank_quad.phases) and not to be edited.",
        "# The highest clock in whole MHz, at most the rated one, at which both halves of a block with",
        "# fq_nand3_t2 fit the slots that fq_ss and fq_cs_x1 make, checked by a run at that clock.",
        f"# Netlists from {results.netlist_dir.as_posix()}.",
    ]
    for corner, temp in all_points():
        point = results.points.get((corner, temp))
        if point is None or point.reached is None:
            raise PhasesError(f"no block clock at {point_name(corner, temp)}, so the file is not written")
        lines += ["", f"[{point.name}]", f"mhz = {point.reached}"]
    return "\n".join(lines) + "\n"


def read_clocks(path):
    try:
        clocks = read_block_clocks(path)
    except ClockError as problem:
        raise PhasesError(str(problem)) from None
    return {key: clocks[point_name(*key)] for key in all_points()}


def check_clocks(path, results):
    """Problems of the committed clocks against a fresh run, and notes on clocks that could be raised."""
    committed = read_clocks(path)
    problems, notes = [], []
    for key, mhz in committed.items():
        point = results.points.get(key)
        name = point_name(*key)
        if point is None:
            problems.append(f"{name} was not run")
        elif point.reached is None:
            problems.append(f"{name}: the run reaches no clock, the file gives {mhz:g} MHz")
        elif mhz > point.reached:
            problems.append(f"{name}: {mhz:g} MHz in {path} is above the {point.reached} MHz that the run reaches")
        elif mhz < point.reached:
            notes.append(f"{name}: {mhz:g} MHz in {path} is below the {point.reached} MHz that the run reaches")
    return problems, notes


# Output

def figure_lines(results):
    lines = []
    for point in results.points.values():
        if point.slow is not None:
            lines.append(f"phases {point.corner} {point.temp:g} C {1e-6 / SLOW_PERIOD:g} MHz")
            lines += [f"{name} = {point.slow[name]:.2f}" for name in FIGURES]
            lines += [f"{name} = {point.slow[name]:.3f}" for name in FACTORS]
        if point.mhz is not None:
            lines.append(f"block_mhz = {point.mhz:.2f}")
        for mhz, short in point.tries:
            lines.append(f"at {mhz} MHz {tried_text(short)}")
        if point.block is not None:
            lines.append(f"phases {point.corner} {point.temp:g} C {point.block_mhz} MHz")
            lines += [f"{name} = {point.block[name]:.2f}" for name in FIGURES]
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


def tried_text(short):
    return ", ".join(f"{name.removesuffix('_ps')} {value:.1f} ps short" for name, value in short.items())


def steady_tables(results, works):
    lines = [
        f"## Slots at {1e-6 / SLOW_PERIOD:g} MHz",
        "",
        "All times run between 50 % points, in ps. gap41 runs from the fall of P4 to the first rise of P1 or P2, "
        "and gap23 from the fall of P2 to the first rise of P3 or P4, so an overlap is negative. t1 (t3) is the "
        "time P1 and P2 (P3 and P4) are both high, and t2 (t4) runs from the fall of P1 (P3) to the fall of P2 "
        "(P4). w1 runs from the rise of SS1 to the rise of SS2 and w3 between their falls. The factors are t1 "
        "over the t1 work and t3 over the t3 work of the sizing sweep, which the replicas in fq_ss stand for.",
        "",
        "| corner | temp (C) | gap41 | gap23 | t1 | t2 | t3 | t4 | w1 | w3 | t1 / t1 work | t3 / t3 work |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for key, point in results.points.items():
        cells = [picoseconds(point.slow, name) for name in FIGURES]
        cells += ["failed" if point.slow is None else f"{point.slow[name]:.3f}" for name in FACTORS]
        lines.append(f"| {key[0]} | {key[1]:g} | {' | '.join(cells)} |")

    lines += [
        "",
        "## Block clock",
        "",
        "A block's first half cycle holds gap41, t1 and the slowest type 1 evaluate, and its second half gap23, "
        "t3 and the slowest type 3 evaluate, both the inverter's settle in the sizing sweep. The highest clock "
        "is the one at which the longer half fits, at most the rated clock. The steady case runs again at that "
        "clock rounded down to a whole MHz, where t1 and t3 must cover their works, t2 and t4 the evaluate, "
        "and both gaps their spec rows. The halves leave out the rise of P1 after P2 and of P3 after P4, so t2 "
        "or t4 can fall short there. A point whose only shortfall is in t2 or t4 then runs again with its half "
        f"cycle longer by the shortfall, rounded down to a whole MHz, up to {BLOCK_TRIES} runs in all. The "
        "block clock is the clock of the run that meets every budget. The works and halves are in ns.",
        "",
        "| corner | temp (C) | t1 work | t3 work | evaluate | first half | second half | highest clock (MHz) "
        "| short at (MHz) | block clock (MHz) | gap41 | gap23 | t1 | t2 | t3 | t4 | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for key, point in results.points.items():
        work = works[key]
        if point.slow is None:
            first = second = "failed"
        else:
            first, second = (f"{half * 1e9:.3f}" for half in halves(point.slow, work))
        clock = "failed" if point.mhz is None else f"{point.mhz:.2f}"
        run_at = "not run" if point.block_mhz is None else str(point.block_mhz)
        tried = "; ".join(f"{mhz}: {tried_text(short)}" for mhz, short in point.tries) or "none"
        cells = [picoseconds(point.block, name) for name in FIGURES[:6]]
        result = "met" if point.reached is not None else "failed"
        lines.append(
            f"| {key[0]} | {key[1]:g} | {work.t1 * 1e9:.3f} | {work.t3 * 1e9:.3f} | {work.evaluate * 1e9:.3f} "
            f"| {first} | {second} | {clock} | {tried} | {run_at} | {' | '.join(cells)} | {result} |"
        )

    slowest = slowest_points(results.reached)
    if slowest:
        lines += ["", "The block's clock over temperature is the least of its corner's points:", ""]
        lines += [f"- {corner}: {mhz} MHz, set at {temp:g} C" for corner, (mhz, temp) in slowest.items()]
    longest = longest_w3(results.points)
    if longest:
        ps_value, (corner, temp) = longest
        lines += [
            "",
            f"The longest w3 is {ps_value / 1e3:.2f} ns, at {corner} {temp:g} C, inside the "
            f"{SLOW_PERIOD / 2 * 1e9:g} ns of CLK low of the slow clock and the signoff deck.",
        ]
    lines.append("")
    return lines


def results_text(results, command, steady, startup, works=None):
    lines = [
        "# Phases bench results",
        "",
        f"Netlists from `{results.netlist_dir}`, made by `{command}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| load on each phase line | {PHASE_LOAD * 1e15:g} fF |",
        f"| CLK | {1e-6 / SLOW_PERIOD:g} MHz, then the block clock of each point, 50 % duty, "
        f"{CLOCK_EDGE * 1e12:g} ps edges (0 to 100 %) |",
        "| REF | the lowest 1 of the sign-off configuration |",
        f"| measured cycle | {STEADY_CYCLE} |",
        "",
    ]
    if steady and works is not None:
        lines += steady_tables(results, works)

    if startup:
        lines += [
            "## Start-up",
            "",
            f"The pair starts from a state of the feedback nodes of fq_cs_x1 ({', '.join(FEEDBACK_NODES)}) and of "
            f"the slot latch and replica nodes of fq_ss ({', '.join(SOURCE_NODES)}), set by .ic, a 1 being VDD. "
            "Every combination of one cell's nodes is run with the other cell in the state it settles to with "
            f"CLK low ({''.join(map(str, FEEDBACK_REST))} and {''.join(map(str, SOURCE_REST))}). The runs are at "
            f"{STARTUP_CORNER} {CORNERS[STARTUP_CORNER].temp:g} C and {1e-6 / STARTUP_PERIOD:g} MHz, with CLK low or "
            f"high at the start and its first edge at {CLOCK_START * 1e9:g} ns. "
            "A cycle runs from one 50 % rise of CLK to the next and is right when the phases pass through exactly "
            "P4, none, P2, P1 and P2, P2, none, P4, P3 and P4, P4. The table gives the last wrong cycle "
            f"(0 when every cycle is right) over {STARTUP_CYCLES} cycles, and the limit is {SETTLE_LIMIT}.",
            "",
            "| state (fq_cs_x1_fq_ss) | CLK low at start | CLK high at start |",
            "|---|---|---|",
        ]
        for state in startup_states(results.startup_cells):
            label = state_label(state)
            cells = []
            for starts_high in (False, True):
                cycle = results.startup.get((clock_label(starts_high), label), "failed")
                cells.append("never" if cycle is None else str(cycle))
            lines.append(f"| {label} | {' | '.join(cells)} |")
        lines.append("")

    if results.failures:
        lines += ["## Runs that failed", ""]
        lines += [f"- {failure}" for failure in results.failures]
        lines.append("")
    return "\n".join(lines)


# Command line

def parse_arguments(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m flank_quad.phases", description="Phases bench of fq_ss driving fq_cs_x1"
    )
    parser.add_argument("--netlist-dir", type=Path, help="folder holding fq_ss and fq_cs_x1 netlists")
    parser.add_argument("--out", type=Path, help="results file (Markdown)")
    parser.add_argument("--work", type=Path, default=Path("build/phases"), help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--case", choices=("all", "steady", "startup"), default="all")
    parser.add_argument("--startup-cells", choices=("all", SOURCE.name), default="all",
                        help="start both cells from every state of their nodes, or fq_ss's nodes alone")
    parser.add_argument("--corner", nargs="+", choices=tuple(CORNERS), default=list(CORNERS))
    parser.add_argument("--temp", nargs="+", type=float, default=list(TEMPS))
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration")
    parser.add_argument("--short-slots", type=Path, default=SHORT_SLOTS, help="works of the sizing sweep")
    parser.add_argument("--clocks", type=Path, help="write the block clocks of every point to this file")
    parser.add_argument("--deck", type=Path, help="write the signoff deck to this file and run nothing")
    parser.add_argument("--check", action="store_true",
                        help="with --deck or --clocks, fail when the committed file does not hold against a fresh one")
    options = parser.parse_args(arguments)
    if options.deck is None and (options.netlist_dir is None or options.out is None):
        parser.error("--netlist-dir and --out are needed unless --deck is given")
    if options.check and options.deck is None and options.clocks is None:
        parser.error("--check needs --deck or --clocks")
    if options.clocks is not None:
        points = {(corner, temp) for corner in options.corner for temp in options.temp}
        if options.case == "startup" or points != set(all_points()):
            parser.error("--clocks needs the steady case at every corner and temperature")
    return options


def deck_main(options):
    try:
        text = signoff_deck(options.config)
    except PhasesError as problem:
        print(f"phases: {problem}", file=sys.stderr)
        return 2
    if options.check:
        if not options.deck.is_file() or options.deck.read_text() != text:
            print(f"phases: {options.deck} differs from a fresh deck, run python -m flank_quad.phases --deck "
                  f"{options.deck}", file=sys.stderr)
            return 1
        print(f"{options.deck} is up to date")
        return 0
    options.deck.parent.mkdir(parents=True, exist_ok=True)
    options.deck.write_text(text)
    print(f"phases: wrote {options.deck}")
    return 0


def clocks_main(options, results, command):
    if options.check:
        try:
            problems, notes = check_clocks(options.clocks, results)
        except PhasesError as problem:
            problems, notes = [str(problem)], []
        for note in notes:
            print(f"phases: {note}")
        for problem in problems:
            print(f"phases: block clocks: {problem}", file=sys.stderr)
        if not problems:
            print(f"phases: {options.clocks} holds against this run")
        return 1 if problems else 0
    if results.failures:
        print(f"phases: {options.clocks} not written, since the run has failures", file=sys.stderr)
        return 1
    options.clocks.parent.mkdir(parents=True, exist_ok=True)
    options.clocks.write_text(clocks_text(results, command))
    print(f"phases: block clocks written to {options.clocks}")
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parse_arguments(arguments)
    if options.deck is not None:
        return deck_main(options)

    steady = options.case in ("all", "steady")
    startup = options.case in ("all", "startup")
    try:
        results = run_bench(
            options.netlist_dir, options.work, options.workers, options.corner, options.temp, steady, startup,
            options.short_slots, options.config, options.startup_cells,
        )
        works = read_works(options.short_slots, list(results.points)) if steady else None
    except (NetlistError, PhasesError) as problem:
        print(f"phases: {problem}", file=sys.stderr)
        return 2

    for line in figure_lines(results):
        print(line)
    command = " ".join(["python -m flank_quad.phases", *arguments])
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(results_text(results, command, steady, startup, works))
    print(f"phases: results written to {options.out}")
    for failure in results.failures:
        print(f"phases: failed: {failure}", file=sys.stderr)
    code = 1 if results.failures else 0
    if options.clocks is not None:
        code = max(code, clocks_main(options, results, command))
    return code


if __name__ == "__main__":
    sys.exit(main())
