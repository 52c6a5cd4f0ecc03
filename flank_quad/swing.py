import argparse
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flank_quad.levels import CONFIG, LevelError, stated_swing
from flank_quad.netlist import NetlistError, read_subckts
from flank_quad.ngspice import DEFAULT_WORKERS, Deck, run_decks

WIRE_CAP = 1e-15
SEED = 4
BITS = 24


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 25),
    "ss": Corner("ss", "mos_ss", 1.08, 125),
}
CHAIN_TEMPS = (-40, 25, 125)
CHAIN_MHZ = {"tt": 100, "ss": 50}


@dataclass(frozen=True)
class Gate:
    kind: str
    cell: str
    precharge: str
    control: str

    @property
    def ports(self):
        return ("A", self.precharge, self.control, "Y", "VDD", "VSS")


GATES = {
    "t1": Gate("t1", "fq_inv_t1", "P1", "P2"),
    "t3": Gate("t3", "fq_inv_t3", "P3", "P4"),
}
RECEIVER = {"t1": "t3", "t3": "t1"}
PHASES = ("P1", "P2", "P3", "P4")


# Edge times
#
# Every edge time is a 50 % point and every phase edge is a linear ramp of
# EDGE from 0 to VDD. The short slot w runs from the 50 % rise of P1 (P3) to
# its 50 % fall, and each gap from the 50 % fall of P2 (P4) to the 50 % rise
# of the next half's phases. The bench source moves like a type 1 output: it
# ramps to the lowest 1 from the start of t1 and, for a 0, back to the
# highest 0 from the start of t2, each ramp SOURCE_RAMP long.
SHORT_SLOT = 1.5e-9
GAP = 0.1e-9
EDGE = 50e-12
START = 1e-9
SOURCE_RAMP = 0.5e-9
EVALUATE_WINDOW = 30e-9
CAP_RAMP = (1e-9, 3e-9)
STEP = 10e-12


@dataclass(frozen=True)
class Timing:
    period: float
    short_slot: float = SHORT_SLOT
    gap: float = GAP
    edge: float = EDGE
    start: float = START

    def __post_init__(self):
        if self.period / 2 - self.gap - self.short_slot <= self.edge:
            raise ValueError(f"a period of {self.period * 1e9:g} ns leaves no long slot")

    def phase_edges(self):
        half = self.period / 2
        return {
            "P1": (0.0, self.short_slot),
            "P2": (0.0, half - self.gap),
            "P3": (half, half + self.short_slot),
            "P4": (half, self.period - self.gap),
        }

    def cycle_start(self, cycle):
        return self.start + cycle * self.period

    def evaluate_end(self, gate, cycle):
        return self.cycle_start(cycle) + self.phase_edges()[gate.control][1]


def waveform(name, node, points):
    # Sources are B sources on pwl(time) so that ngspice sets no breakpoints.
    # With PWL voltage sources a step sometimes ends a rounding error short
    # of a phase edge and the run stops with a timestep too small. The pwl()
    # function extrapolates past its last point, so the last level is held
    # by one more point far out.
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("waveform times must increase")
    held = points + [(times[-1] + 1e-6, points[-1][1])]
    pairs = ", ".join(f"{time:.6e}, {volts:.6g}" for time, volts in held)
    return f"B{name} {node} 0 v=pwl(time, {pairs})"


def pulse_points(windows, vdd, edge=EDGE):
    points = [(0.0, 0.0)]
    for rise, fall in windows:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def phase_windows(timing, phase, cycles):
    rise, fall = timing.phase_edges()[phase]
    return [(timing.cycle_start(k) + rise, timing.cycle_start(k) + fall) for k in range(cycles)]


def source_points(timing, bits, highest_0, lowest_1):
    level = highest_0
    points = [(0.0, highest_0)]
    for cycle, bit in enumerate(bits):
        begin = timing.cycle_start(cycle)
        if level != lowest_1:
            points += [(begin, level), (begin + SOURCE_RAMP, lowest_1)]
            level = lowest_1
        if bit == 0:
            fall = begin + timing.short_slot
            points += [(fall, lowest_1), (fall + SOURCE_RAMP, highest_0)]
            level = highest_0
    return points


def random_bits(count=BITS, seed=SEED):
    generator = random.Random(seed)
    bits = [generator.getrandbits(1) for _ in range(count)]
    if len(set(bits)) < 2:
        raise ValueError("the bit sequence must hold both values")
    return bits


# Netlists

def load_netlist(directory, gate):
    # Flat folders (build/extracted) and one folder per cell (cells/) both work
    candidates = [Path(directory) / f"{gate.cell}.spice", Path(directory) / gate.cell / f"{gate.cell}.spice"]
    path = next((candidate for candidate in candidates if candidate.is_file()), None)
    if path is None:
        raise NetlistError(f"netlist of {gate.cell} not found: neither {candidates[0]} nor {candidates[1]} exists")
    text = path.read_text()

    subckts = read_subckts(path)
    if gate.cell not in subckts:
        raise NetlistError(f"{path}: no .subckt {gate.cell}")
    ports = tuple(port.upper() for port in subckts[gate.cell].ports)
    if ports != gate.ports:
        raise NetlistError(f"{path}: ports of {gate.cell} are {' '.join(ports)}, expected {' '.join(gate.ports)}")

    # An extracted netlist may end in .end, which would end the deck early
    kept = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(kept)


def load_netlists(directory):
    return {kind: load_netlist(directory, gate) for kind, gate in GATES.items()}


# Decks

def instance(name, gate, a, y, phases):
    return f"X{name} {a} {phases[gate.precharge]} {phases[gate.control]} {y} vdd 0 {gate.cell}"


def deck_text(title, corner, temp, netlists, body, stop, measures):
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {temp:g}",
        netlists["t1"],
        netlists["t3"],
        f"Vdd vdd 0 {corner.vdd:g}",
        *body,
        ".control",
        f"tran {STEP:.3e} {stop:.6e}",
        *measures,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def single_cell_phases():
    precharge = (START, START + SHORT_SLOT)
    control = (START, START + SHORT_SLOT + EVALUATE_WINDOW)
    opens = max(control[0], precharge[1])
    return precharge, control, opens


def single_cell_body(gate, corner, a_volts, wire_cap):
    receiver = GATES[RECEIVER[gate.kind]]
    precharge, control, _ = single_cell_phases()
    windows = {gate.precharge: [precharge], gate.control: [control]}
    phases = {phase: phase.lower() for phase in PHASES}
    body = [waveform(phase, phase.lower(), pulse_points(windows.get(phase, []), corner.vdd)) for phase in PHASES]
    body += [
        f"Va a 0 {a_volts:.6g}",
        instance("dut", gate, "a", "y", phases),
        f"Cy y 0 {wire_cap:.6e}",
        instance("load", receiver, "y", "yload", phases),
        f"Cyload yload 0 {wire_cap:.6e}",
    ]
    return body


def precharge_deck(gate, corner, netlists, highest_0, wire_cap):
    precharge, _, _ = single_cell_phases()
    sample = precharge[1] + EDGE / 2
    name = f"precharge_{gate.kind}_{corner.name}"
    measures = [f"meas tran vpre find v(y) at={sample:.6e}"]
    body = single_cell_body(gate, corner, highest_0, wire_cap)
    text = deck_text(name, corner, corner.temp, netlists, body, sample + 1e-9, measures)
    return Deck(name, text, ("vpre",))


def evaluate_deck(gate, corner, netlists, label, a_volts, highest_0, wire_cap):
    _, control, opens = single_cell_phases()
    name = f"evaluate_{gate.kind}_{corner.name}_{label}"
    measures = [f"meas tran tev trig at={opens:.6e} targ v(y) val={highest_0:.6g} fall=1 td={opens:.6e}"]
    body = single_cell_body(gate, corner, a_volts, wire_cap)
    text = deck_text(name, corner, corner.temp, netlists, body, control[1], measures)
    return Deck(name, text, ("tev",))


def capacitance_deck(corner, netlists, highest_0, lowest_1, wire_cap):
    # Each dynamic net is split into its driver holding (both of its phases
    # low) and its receiver evaluating (bottom terminal low, control device
    # on). A ramp from the highest 0 to the lowest 1 on each part gives its
    # charge, and the receiver's channel is formed at 0 V, its largest value.
    ramp = [(0.0, highest_0), (CAP_RAMP[0], highest_0), (CAP_RAMP[1], lowest_1)]
    body = [f"Von on 0 {corner.vdd:g}", waveform("ramp", "ramp", ramp)]
    measures = []
    figures = []
    for kind, gate in GATES.items():
        receiver = GATES[RECEIVER[kind]]
        held = {phase: "0" for phase in PHASES}
        evaluating = dict(held, **{receiver.control: "on"})
        body += [
            f"Vdriver_{kind} ydriver_{kind} ramp 0",
            instance(f"driver_{kind}", gate, "0", f"ydriver_{kind}", held),
            f"Vreceiver_{kind} yreceiver_{kind} ramp 0",
            instance(f"receiver_{kind}", receiver, f"yreceiver_{kind}", f"yreceived_{kind}", evaluating),
            f"Creceived_{kind} yreceived_{kind} 0 {wire_cap:.6e}",
        ]
        for part in ("driver", "receiver"):
            figure = f"q{part}_{kind}"
            measures.append(
                f"meas tran {figure} integ i(v{part}_{kind}) from={CAP_RAMP[0] - 0.5e-9:.6e} to={CAP_RAMP[1] + 0.5e-9:.6e}"
            )
            figures.append(figure)
    name = f"capacitance_{corner.name}"
    text = deck_text(name, corner, corner.temp, netlists, body, CAP_RAMP[1] + 1e-9, measures)
    return Deck(name, text, tuple(figures))


@dataclass(frozen=True)
class Read:
    node: str
    bit: int
    expected: int
    time: float

    @property
    def figure(self):
        return f"{self.node}_{self.bit:02d}"


CHAIN = (("y1", "t3"), ("y2", "t1"), ("y3", "t3"), ("y4", "t1"))


def chain_reads(timing, bits):
    # y1 to y4 each hold bit k (inverted at y1 and y3) and are read by the
    # next gate at the end of its evaluate, one half cycle after they formed
    reads = []
    for k, bit in enumerate(bits):
        for position, (node, driver) in enumerate(CHAIN):
            reader = GATES[RECEIVER[driver]]
            cycle = k + 1 + position // 2
            expected = bit if position % 2 else 1 - bit
            reads.append(Read(node, k, expected, timing.evaluate_end(reader, cycle)))
    return reads


def chain_deck(corner, temp, netlists, bits, highest_0, lowest_1, wire_cap):
    timing = Timing(1e-6 / CHAIN_MHZ[corner.name])
    cycles = len(bits) + 2
    phases = {phase: phase.lower() for phase in PHASES}
    body = [
        waveform(phase, phase.lower(), pulse_points(phase_windows(timing, phase, cycles), corner.vdd)) for phase in PHASES
    ]
    body.append(waveform("source", "source", source_points(timing, bits, highest_0, lowest_1)))

    driven = "source"
    for index, (node, kind) in enumerate(CHAIN, start=1):
        body += [instance(f"g{index}", GATES[kind], driven, node, phases), f"C{node} {node} 0 {wire_cap:.6e}"]
        driven = node
    tail = GATES[RECEIVER[CHAIN[-1][1]]]
    body += [instance("g5", tail, driven, "y5", phases), f"Cy5 y5 0 {wire_cap:.6e}"]

    reads = chain_reads(timing, bits)
    measures = [f"meas tran {read.figure} find v({read.node}) at={read.time:.6e}" for read in reads]
    name = f"chain_{corner.name}_{temp_label(temp)}"
    stop = timing.cycle_start(cycles)
    text = deck_text(name, corner, temp, netlists, body, stop, measures)
    return Deck(name, text, tuple(read.figure for read in reads)), reads


def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# Judging

def is_wrong(expected, volts, highest_0, lowest_1):
    return volts < lowest_1 if expected else volts > highest_0


@dataclass(frozen=True)
class ChainFigures:
    errors: int
    lowest_high: float
    highest_low: float
    margin: float


def judge_chain(reads, figures, highest_0, lowest_1):
    highs = [figures[read.figure] for read in reads if read.expected]
    lows = [figures[read.figure] for read in reads if not read.expected]
    if not highs or not lows:
        raise ValueError("the chain must read both values to be judged")
    errors = sum(is_wrong(read.expected, figures[read.figure], highest_0, lowest_1) for read in reads)
    lowest_high = min(highs)
    highest_low = max(lows)
    margin = min(lowest_high - lowest_1, highest_0 - highest_low)
    return ChainFigures(errors, lowest_high, highest_low, margin)


def capacitances(figures, highest_0, lowest_1, wire_cap):
    swing = lowest_1 - highest_0
    table = {}
    for kind in GATES:
        # The ramp source delivers the charge, so its current is negative
        driver = -figures[f"qdriver_{kind}"] / swing
        receiver = -figures[f"qreceiver_{kind}"] / swing
        if driver <= 0 or receiver <= 0:
            raise ValueError(f"capacitance of the {kind} net is not positive: driver {driver}, receiver {receiver}")
        table[kind] = (wire_cap, driver, receiver, wire_cap + driver + receiver)
    return table


# Bench

@dataclass
class Settings:
    netlist_dir: Path
    highest_0: float
    lowest_1: float
    wire_cap: float = WIRE_CAP
    bits: tuple = ()


@dataclass
class Results:
    settings: Settings
    outcomes: dict = field(default_factory=dict)
    chains: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def figure(self, name, figure):
        outcome = self.outcomes.get(name)
        if outcome is None or not outcome.ok:
            return None
        return outcome.figures[figure]


def first_round(settings, netlists):
    decks = []
    chains = {}
    for corner in CORNERS.values():
        for gate in GATES.values():
            decks.append(precharge_deck(gate, corner, netlists, settings.highest_0, settings.wire_cap))
            decks.append(
                evaluate_deck(gate, corner, netlists, "stated", settings.lowest_1, settings.highest_0, settings.wire_cap)
            )
        decks.append(capacitance_deck(corner, netlists, settings.highest_0, settings.lowest_1, settings.wire_cap))
        for temp in CHAIN_TEMPS:
            deck, reads = chain_deck(
                corner, temp, netlists, settings.bits, settings.highest_0, settings.lowest_1, settings.wire_cap
            )
            decks.append(deck)
            chains[(corner.name, temp)] = (deck.name, reads)
    return decks, chains


def run_bench(settings, workdir, workers):
    netlists = load_netlists(settings.netlist_dir)
    results = Results(settings)
    decks, chains = first_round(settings, netlists)
    for outcome in run_decks(decks, workdir, workers):
        results.outcomes[outcome.name] = outcome
        if not outcome.ok:
            results.failures.append(outcome.error)

    for key, (name, reads) in chains.items():
        outcome = results.outcomes[name]
        if outcome.ok:
            results.chains[key] = judge_chain(reads, outcome.figures, settings.highest_0, settings.lowest_1)

    for corner in CORNERS.values():
        outcome = results.outcomes[f"capacitance_{corner.name}"]
        if not outcome.ok:
            continue
        try:
            results.capacitance[corner.name] = capacitances(
                outcome.figures, settings.highest_0, settings.lowest_1, settings.wire_cap
            )
        except ValueError as problem:
            results.failures.append(f"{outcome.name}: {problem}")

    # Evaluate once more at the lowest held high that the chain saw at the
    # corner's own temperature
    second = []
    for corner in CORNERS.values():
        chain = results.chains.get((corner.name, corner.temp))
        for gate in GATES.values():
            if chain is None:
                results.failures.append(f"evaluate_{gate.kind}_{corner.name}_measured: not run, its chain run failed")
                continue
            results.measured[corner.name] = chain.lowest_high
            second.append(
                evaluate_deck(
                    gate, corner, netlists, "measured", chain.lowest_high, settings.highest_0, settings.wire_cap
                )
            )
    for outcome in run_decks(second, workdir, workers):
        results.outcomes[outcome.name] = outcome
        if not outcome.ok:
            results.failures.append(outcome.error)
    return results


# Results file

def volts(value):
    return "failed" if value is None else f"{value:.3f}"


def nanoseconds(value):
    return "failed" if value is None else f"{value * 1e9:.3f}"


def long_slot(corner):
    timing = Timing(1e-6 / CHAIN_MHZ[corner.name])
    return timing.period / 2 - timing.gap - timing.short_slot


def results_text(results, command):
    settings = results.settings
    lines = [
        "# Swing bench results",
        "",
        f"Netlists from `{settings.netlist_dir}`, made by `{command}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| highest 0 | {settings.highest_0:g} V |",
        f"| lowest 1 | {settings.lowest_1:g} V |",
        f"| wire capacitance per dynamic net | {settings.wire_cap * 1e15:g} fF |",
        f"| w, gaps, phase edges (0 to 100 %) | {SHORT_SLOT * 1e9:g} ns, {GAP * 1e9:g} ns, {EDGE * 1e12:g} ps |",
        f"| source ramp | {SOURCE_RAMP * 1e9:g} ns |",
        f"| chain bits, seed | {len(settings.bits)}, {SEED} |",
        "",
        "## Precharged high",
        "",
        "Y at the end of its precharge slot (precharge phase fully low), A at the highest 0.",
        "",
        "| cell | corner | VDD (V) | temp (C) | high (V) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for gate in GATES.values():
            value = results.figure(f"precharge_{gate.kind}_{corner.name}", "vpre")
            lines.append(f"| {gate.cell} | {corner.name} | {corner.vdd:g} | {corner.temp:g} | {volts(value)} |")

    lines += [
        "",
        "## Evaluate time",
        "",
        "From the 50 % fall of the precharge phase, which opens evaluate, to Y falling through the highest 0. "
        "The measured A is the lowest held high of the chain at the same corner and temperature. "
        "The long slot is t2 or t4 at the chain clock.",
        "",
        "| cell | corner | VDD (V) | temp (C) | A (V) | evaluate (ns) | long slot (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for gate in GATES.values():
            for label, level in (("stated", settings.lowest_1), ("measured", results.measured.get(corner.name))):
                value = results.figure(f"evaluate_{gate.kind}_{corner.name}_{label}", "tev")
                lines.append(
                    f"| {gate.cell} | {corner.name} | {corner.vdd:g} | {corner.temp:g} | {volts(level)} "
                    f"| {nanoseconds(value)} | {long_slot(corner) * 1e9:.2f} |"
                )

    lines += [
        "",
        "## Dynamic net capacitance",
        "",
        "Charge taken by each part of a net ramped from the highest 0 to the lowest 1, with the driver holding and "
        "the receiver evaluating with its channel formed at 0 V.",
        "",
        "| net | corner | wire (fF) | driver (fF) | receiver gate (fF) | total (fF) | (wire + driver) / receiver |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        table = results.capacitance.get(corner.name)
        for kind, gate in GATES.items():
            net = f"{gate.cell} Y to {GATES[RECEIVER[kind]].cell} A"
            if table is None:
                lines.append(f"| {net} | {corner.name} | failed | failed | failed | failed | failed |")
                continue
            wire, driver, receiver, total = table[kind]
            lines.append(
                f"| {net} | {corner.name} | {wire * 1e15:.2f} | {driver * 1e15:.2f} | {receiver * 1e15:.2f} "
                f"| {total * 1e15:.2f} | {(wire + driver) / receiver:.2f} |"
            )

    lines += [
        "",
        "## Shift chain",
        "",
        "Type 3, type 1, type 3, type 1 and a type 3 load on ideal nested phases. Each of y1 to y4 is read when "
        "its reader's evaluate ends (50 % fall of the reader's control phase). A read is wrong when a 1 lies below "
        "the lowest 1 or a 0 above the highest 0, and the margin is the least distance of a read from its level.",
        "",
        "| corner | VDD (V) | temp (C) | clock (MHz) | reads | errors | lowest held high (V) "
        "| highest held low (V) | margin (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for temp in CHAIN_TEMPS:
            chain = results.chains.get((corner.name, temp))
            head = (
                f"| {corner.name} | {corner.vdd:g} | {temp:g} | {CHAIN_MHZ[corner.name]} "
                f"| {len(settings.bits) * len(CHAIN)}"
            )
            if chain is None:
                lines.append(f"{head} | failed | failed | failed | failed |")
            else:
                lines.append(
                    f"{head} | {chain.errors} | {volts(chain.lowest_high)} | {volts(chain.highest_low)} "
                    f"| {chain.margin * 1e3:.0f} |"
                )

    if results.failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {failure}" for failure in results.failures]
    lines.append("")
    return "\n".join(lines)


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m flank_quad.swing", description="Swing bench of the type 1 and type 3 inverters"
    )
    parser.add_argument(
        "--netlist-dir", required=True, type=Path, help="folder holding fq_inv_t1.spice and fq_inv_t3.spice"
    )
    parser.add_argument("--out", required=True, type=Path, help="results file (Markdown)")
    parser.add_argument("--work", type=Path, default=Path("build/swing"), help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration that states the swing")
    parser.add_argument("--wire-cap", type=float, default=WIRE_CAP * 1e15, help="fF per dynamic net")
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parse_arguments(arguments)
    try:
        highest_0, lowest_1 = stated_swing(options.config)
    except LevelError as problem:
        print(f"swing: {problem}", file=sys.stderr)
        return 2
    settings = Settings(
        netlist_dir=options.netlist_dir,
        highest_0=highest_0,
        lowest_1=lowest_1,
        wire_cap=options.wire_cap * 1e-15,
        bits=tuple(random_bits()),
    )
    try:
        results = run_bench(settings, options.work, options.workers)
    except NetlistError as problem:
        print(f"swing: {problem}", file=sys.stderr)
        return 2

    command = " ".join(["python -m flank_quad.swing", *arguments])
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(results_text(results, command))
    print(f"swing: results written to {options.out}")
    for failure in results.failures:
        print(f"swing: failed: {failure}", file=sys.stderr)
    return 1 if results.failures else 0


if __name__ == "__main__":
    sys.exit(main())
