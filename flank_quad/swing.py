import argparse
import math
import random
import sys
import tomllib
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
    type: int
    precharge: str
    control: str
    inputs: tuple = ("A",)

    @property
    def ports(self):
        return (*self.inputs, self.precharge, self.control, "Y", "VDD", "VSS")


GATES = {
    "t1": Gate("t1", "fq_inv_t1", 1, "P1", "P2"),
    "t2": Gate("t2", "fq_nand3_t2", 2, "P2", "P3", ("A", "B", "C")),
    "t3": Gate("t3", "fq_inv_t3", 3, "P3", "P4"),
}
INVERTERS = ("t1", "t3")
RECEIVER = {"t1": "t3", "t3": "t1"}
PHASES = ("P1", "P2", "P3", "P4")


# Type sequencing
#
# Slots t1 to t4 are numbered 0 to 3. Each gate type evaluates in one slot and
# its output is valid in the slots after it until its next precharge, as in
# the table of gate types of the architecture. A gate may drive a type that
# evaluates in one of those slots. The bench source moves like a type 1
# output.
EVALUATE_SLOT = {1: 1, 2: 2, 3: 3, 4: 0}
VALID_SLOTS = {1: (2, 3), 2: (3,), 3: (0, 1), 4: (1,)}
SOURCE_TYPE = 1


def may_drive(driver, reader):
    return EVALUATE_SLOT[reader] in VALID_SLOTS[driver]


def check_chain(kinds):
    driver = SOURCE_TYPE
    for kind in kinds:
        reader = GATES[kind].type
        if not may_drive(driver, reader):
            raise ValueError(f"a type {driver} output may not drive the type {reader} gate {GATES[kind].cell}")
        driver = reader


def next_evaluate(slot, gate_type):
    return slot + 1 + (EVALUATE_SLOT[gate_type] - slot - 1) % 4


@dataclass(frozen=True)
class Chain:
    name: str
    prefix: str
    kinds: tuple

    @property
    def reads_per_bit(self):
        return len(self.kinds) - 1

    @property
    def holds_nand3(self):
        return "t2" in self.kinds

    def describe(self):
        return ", ".join(GATES[kind].cell for kind in self.kinds)


# The last gate of each chain is only the load of the node before it
CHAINS = {
    "inverters": Chain("inverters", "chain", ("t3", "t1", "t3", "t1", "t3")),
    "nand3": Chain("nand3", "chain_nand3", ("t3", "t1", "t2", "t3", "t1", "t2", "t3")),
}


# Edge times
#
# Every edge time is a 50 % point and every phase edge is a linear ramp of
# EDGE from 0 to VDD. The short slot w1 (w3) runs from the 50 % rise of P1
# (P3) to its 50 % fall, and each gap from the 50 % fall of P2 (P4) to the
# 50 % rise of the next half's phases. The bench source moves like a type 1
# output: it ramps to the lowest 1 from the start of t1 and, for a 0, back
# to the highest 0 from the start of t2, each ramp SOURCE_RAMP long.
SHORT_SLOT = 1.5e-9
GAP = 0.1e-9
EDGE = 50e-12
START = 1e-9
SOURCE_RAMP = 0.5e-9
EVALUATE_WINDOW = 30e-9
CAP_RAMP = (1e-9, 3e-9)
STEP = 10e-12
TOLERANCE = 1e-12


@dataclass(frozen=True)
class Timing:
    period: float
    short_slot: float = SHORT_SLOT
    gap: float = GAP
    edge: float = EDGE
    start: float = START
    p3_slot: float | None = None

    def __post_init__(self):
        if self.p3_slot is None:
            object.__setattr__(self, "p3_slot", self.short_slot)
        for phase, width in (("P1", self.short_slot), ("P3", self.p3_slot)):
            if width <= self.edge:
                raise ValueError(f"a {phase} width of {width * 1e9:g} ns is not longer than a phase edge")
            if self.period / 2 - self.gap - width <= self.edge:
                raise ValueError(
                    f"a period of {self.period * 1e9:g} ns leaves no long slot after a {phase} width "
                    f"of {width * 1e9:g} ns"
                )

    def phase_edges(self):
        half = self.period / 2
        return {
            "P1": (0.0, self.short_slot),
            "P2": (0.0, half - self.gap),
            "P3": (half, half + self.p3_slot),
            "P4": (half, self.period - self.gap),
        }

    def cycle_start(self, cycle):
        return self.start + cycle * self.period

    def evaluate_end(self, gate, cycle):
        return self.cycle_start(cycle) + self.phase_edges()[gate.control][1]


# Short slots
#
# The sizing sweep writes one table per chain point. The widths are those at
# the phase pins. w3 serves a block with fq_nand3_t2 in t3 and w3_register
# the register slice, whose only t3 gate is the LDN inverter.
SLOTS_FILE = Path("benches/short_slots.toml")
SLOT_KEYS = ("w1_ns", "w3_ns", "w3_register_ns", "nand3_mhz")


class SlotError(ValueError):
    pass


@dataclass(frozen=True)
class ShortSlots:
    w1: float
    w3: float
    w3_register: float
    nand3_mhz: float


def point_name(corner, temp):
    return f"{corner.name}_{temp_label(temp)}"


def read_short_slots(path):
    path = Path(path)
    if not path.is_file():
        raise SlotError(f"short-slot file not found: {path} (the sizing sweep writes it)")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise SlotError(f"{path}: not valid TOML: {problem}") from None

    slots = {}
    for corner in CORNERS.values():
        for temp in CHAIN_TEMPS:
            point = point_name(corner, temp)
            table = tables.get(point)
            if not isinstance(table, dict):
                raise SlotError(f"{path}: no table [{point}]")
            values = {}
            for key in SLOT_KEYS:
                if key not in table:
                    raise SlotError(f"{path}: [{point}] has no {key}")
                value = table[key]
                # TOML's true and false are Python ints, and nan and inf are floats
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SlotError(f"{path}: [{point}] {key} is not a number: {value!r}")
                if value <= 0:
                    raise SlotError(f"{path}: [{point}] {key} must be positive, got {value:g}")
                values[key] = float(value)
            rated = CHAIN_MHZ[corner.name]
            if values["nand3_mhz"] > rated:
                raise SlotError(
                    f"{path}: [{point}] nand3_mhz of {values['nand3_mhz']:g} is above the rated clock of {rated} MHz"
                )
            slots[point] = ShortSlots(
                values["w1_ns"] * 1e-9, values["w3_ns"] * 1e-9, values["w3_register_ns"] * 1e-9, values["nand3_mhz"]
            )
    return slots


def chain_clock(chain, corner, slots):
    return slots.nand3_mhz if chain.holds_nand3 else CHAIN_MHZ[corner.name]


def chain_widths(chain, slots):
    return slots.w1, (slots.w3 if chain.holds_nand3 else slots.w3_register)


def chain_timing(chain, corner, slots):
    w1, w3 = chain_widths(chain, slots)
    return Timing(1e-6 / chain_clock(chain, corner, slots), short_slot=w1, p3_slot=w3)


def precharge_width(gate, slots):
    # The single-cell decks stand for the inverters of the register slice
    return slots.w1 if gate.precharge == "P1" else slots.w3_register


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


def cycle_of(timing, time):
    return math.floor((time - timing.start) / timing.period)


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

def instance(name, gate, inputs, y, phases):
    if len(inputs) != len(gate.inputs):
        raise ValueError(f"{gate.cell} takes {len(gate.inputs)} inputs, got {len(inputs)}")
    return f"X{name} {' '.join(inputs)} {phases[gate.precharge]} {phases[gate.control]} {y} vdd 0 {gate.cell}"


def deck_text(title, corner, temp, netlists, body, stop, measures):
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {temp:g}",
        *(netlists[kind] for kind in GATES),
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


def single_cell_phases(width):
    precharge = (START, START + width)
    control = (START, START + width + EVALUATE_WINDOW)
    opens = max(control[0], precharge[1])
    return precharge, control, opens


def single_cell_body(gate, corner, a_volts, wire_cap, width):
    receiver = GATES[RECEIVER[gate.kind]]
    precharge, control, _ = single_cell_phases(width)
    windows = {gate.precharge: [precharge], gate.control: [control]}
    phases = {phase: phase.lower() for phase in PHASES}
    body = [waveform(phase, phase.lower(), pulse_points(windows.get(phase, []), corner.vdd)) for phase in PHASES]
    body += [
        f"Va a 0 {a_volts:.6g}",
        instance("dut", gate, ("a",), "y", phases),
        f"Cy y 0 {wire_cap:.6e}",
        instance("load", receiver, ("y",), "yload", phases),
        f"Cyload yload 0 {wire_cap:.6e}",
    ]
    return body


def precharge_deck(gate, corner, netlists, highest_0, wire_cap, width):
    precharge, _, _ = single_cell_phases(width)
    sample = precharge[1] + EDGE / 2
    name = f"precharge_{gate.kind}_{corner.name}"
    measures = [f"meas tran vpre find v(y) at={sample:.6e}"]
    body = single_cell_body(gate, corner, highest_0, wire_cap, width)
    text = deck_text(name, corner, corner.temp, netlists, body, sample + 1e-9, measures)
    return Deck(name, text, ("vpre",))


def evaluate_deck(gate, corner, netlists, label, a_volts, highest_0, wire_cap, width):
    _, control, opens = single_cell_phases(width)
    name = f"evaluate_{gate.kind}_{corner.name}_{label}"
    measures = [f"meas tran tev trig at={opens:.6e} targ v(y) val={highest_0:.6g} fall=1 td={opens:.6e}"]
    body = single_cell_body(gate, corner, a_volts, wire_cap, width)
    text = deck_text(name, corner, corner.temp, netlists, body, control[1], measures)
    return Deck(name, text, ("tev",))


def nand3_evaluate_deck(corner, temp, netlists, label, a_volts, side_volts, highest_0, wire_cap):
    # One cycle of the rated clock, with P3 and P4 held high past the short
    # slot so that a slow evaluate still ends inside the run. P2 precharges
    # for t1 and t2 of the rated clock also where the NAND3 chain runs
    # slower, so Y may start a little lower than in that chain.
    gate = GATES["t2"]
    receiver = GATES["t3"]
    timing = Timing(1e-6 / CHAIN_MHZ[corner.name])
    edges = timing.phase_edges()
    precharge = (timing.start + edges["P2"][0], timing.start + edges["P2"][1])
    opens = timing.start + edges["P3"][0]
    windows = {
        "P2": [precharge],
        "P3": [(opens, opens + EVALUATE_WINDOW)],
        "P4": [(opens, opens + EVALUATE_WINDOW + timing.short_slot)],
    }
    phases = {phase: phase.lower() for phase in PHASES}
    body = [waveform(phase, phase.lower(), pulse_points(windows.get(phase, []), corner.vdd)) for phase in PHASES]
    body += [
        f"Va a 0 {a_volts:.6g}",
        f"Vside side 0 {side_volts:.6g}",
        instance("dut", gate, ("a", "side", "side"), "y", phases),
        f"Cy y 0 {wire_cap:.6e}",
        instance("load", receiver, ("y",), "yload", phases),
        f"Cyload yload 0 {wire_cap:.6e}",
    ]
    name = f"evaluate_t2_{corner.name}_{temp_label(temp)}_{label}"
    measures = [f"meas tran tev trig at={opens:.6e} targ v(y) val={highest_0:.6g} fall=1 td={opens:.6e}"]
    text = deck_text(name, corner, temp, netlists, body, opens + EVALUATE_WINDOW, measures)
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
    for kind in INVERTERS:
        gate = GATES[kind]
        receiver = GATES[RECEIVER[kind]]
        held = {phase: "0" for phase in PHASES}
        evaluating = dict(held, **{receiver.control: "on"})
        body += [
            f"Vdriver_{kind} ydriver_{kind} ramp 0",
            instance(f"driver_{kind}", gate, ("0",), f"ydriver_{kind}", held),
            f"Vreceiver_{kind} yreceiver_{kind} ramp 0",
            instance(f"receiver_{kind}", receiver, (f"yreceiver_{kind}",), f"yreceived_{kind}", evaluating),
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
    reader: str = ""

    @property
    def figure(self):
        return f"{self.node}_{self.bit:02d}"


def chain_reads(timing, kinds, bits):
    # Node y(n) is the output of gate n and holds bit k, inverted at odd n. It
    # is read when gate n + 1 stops evaluating, in the first of that gate's
    # evaluate slots after gate n evaluated.
    check_chain(kinds)
    reads = []
    for k, bit in enumerate(bits):
        slot = 4 * k + EVALUATE_SLOT[SOURCE_TYPE]
        for position, kind in enumerate(kinds):
            gate = GATES[kind]
            slot = next_evaluate(slot, gate.type)
            if position:
                expected = bit if position % 2 == 0 else 1 - bit
                time = timing.evaluate_end(gate, slot // 4)
                reads.append(Read(f"y{position}", k, expected, time, kind))
    return reads


def evaluate_windows(timing, gate, cycles):
    # A gate evaluates while its control phase is high and its top phase low
    tops = phase_windows(timing, gate.precharge, cycles)
    windows = []
    for rise, fall in phase_windows(timing, gate.control, cycles):
        opens = max([rise] + [top_fall for top_rise, top_fall in tops if top_rise < fall and top_fall <= fall])
        if opens < fall - TOLERANCE:
            windows.append((opens, fall))
    return windows


def check_reads(timing, kinds, reads):
    # Each read is checked against the phase windows, independently of the
    # slot arithmetic of chain_reads. The reader must stop evaluating at the
    # read, and the driver must hold, with its top and control phases low,
    # from the end of the evaluate that formed the bit until the read.
    cycles = cycle_of(timing, max(read.time for read in reads)) + 2
    phases = {phase: phase_windows(timing, phase, cycles) for phase in PHASES}
    evaluates = {kind: evaluate_windows(timing, GATES[kind], cycles) for kind in set(kinds)}

    def high_within(phase, begin, end):
        return any(rise < end - TOLERANCE and fall > begin + TOLERANCE for rise, fall in phases[phase])

    paths = {}
    for read in reads:
        paths.setdefault(read.bit, {})[read.node] = read
    for bit, path in paths.items():
        settled = timing.cycle_start(bit) + timing.short_slot + SOURCE_RAMP
        first = [end for opens, end in evaluates[kinds[0]] if opens >= settled and end <= timing.cycle_start(bit + 1)]
        if len(first) != 1:
            raise ValueError(f"bit {bit}: {GATES[kinds[0]].cell} does not evaluate once while the source holds it")
        formed = first[0]
        for position in range(1, len(kinds)):
            read = path.get(f"y{position}")
            if read is None:
                raise ValueError(f"bit {bit}: y{position} is not read")
            driver = GATES[kinds[position - 1]]
            reader = GATES[kinds[position]]
            if read.reader != kinds[position]:
                raise ValueError(f"{read.figure}: read by {read.reader}, but y{position} drives {reader.cell}")
            if not any(abs(end - read.time) < TOLERANCE for _, end in evaluates[kinds[position]]):
                raise ValueError(f"{read.figure}: {reader.cell} does not stop evaluating at {read.time * 1e9:.3f} ns")
            if read.time <= formed:
                raise ValueError(f"{read.figure}: read before {driver.cell} formed it")
            for phase in (driver.precharge, driver.control):
                if high_within(phase, formed, read.time):
                    raise ValueError(f"{read.figure}: {phase} of {driver.cell} rises before the read")
            formed = read.time


def chain_deck(corner, temp, netlists, chain, timing, bits, highest_0, lowest_1, wire_cap):
    reads = chain_reads(timing, chain.kinds, bits)
    check_reads(timing, chain.kinds, reads)
    cycles = cycle_of(timing, max(read.time for read in reads)) + 1
    phases = {phase: phase.lower() for phase in PHASES}
    body = [
        waveform(phase, phase.lower(), pulse_points(phase_windows(timing, phase, cycles), corner.vdd)) for phase in PHASES
    ]
    body.append(waveform("source", "source", source_points(timing, bits, highest_0, lowest_1)))

    # The other inputs of a NAND3 stand for type 1 outputs that hold a 1 and
    # are driven at the lowest 1
    if any(len(GATES[kind].inputs) > 1 for kind in chain.kinds):
        body.append(f"Vside side 0 {lowest_1:.6g}")

    driven = "source"
    for index, kind in enumerate(chain.kinds, start=1):
        gate = GATES[kind]
        node = f"y{index}"
        inputs = (driven, *("side" for _ in gate.inputs[1:]))
        body += [instance(f"g{index}", gate, inputs, node, phases), f"C{node} {node} 0 {wire_cap:.6e}"]
        driven = node

    measures = [f"meas tran {read.figure} find v({read.node}) at={read.time:.6e}" for read in reads]
    name = f"{chain.prefix}_{corner.name}_{temp_label(temp)}"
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
    wrong: tuple = ()


def judge_chain(reads, figures, highest_0, lowest_1):
    highs = [figures[read.figure] for read in reads if read.expected]
    lows = [figures[read.figure] for read in reads if not read.expected]
    if not highs or not lows:
        raise ValueError("the chain must read both values to be judged")
    wrong = {}
    for read in reads:
        if is_wrong(read.expected, figures[read.figure], highest_0, lowest_1):
            wrong[read.node] = wrong.get(read.node, 0) + 1
    lowest_high = min(highs)
    highest_low = max(lows)
    margin = min(lowest_high - lowest_1, highest_0 - highest_low)
    return ChainFigures(sum(wrong.values()), lowest_high, highest_low, margin, tuple(sorted(wrong.items())))


def lowest_high_read_by(reads, figures, kind):
    highs = [figures[read.figure] for read in reads if read.expected and read.reader == kind]
    if not highs:
        raise ValueError(f"no gate of kind {kind} reads a 1 in the chain")
    return min(highs)


def capacitances(figures, highest_0, lowest_1, wire_cap):
    swing = lowest_1 - highest_0
    table = {}
    for kind in INVERTERS:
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
    slots: dict
    slots_path: Path
    wire_cap: float = WIRE_CAP
    bits: tuple = ()


@dataclass
class Results:
    settings: Settings
    outcomes: dict = field(default_factory=dict)
    chains: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    nand3_inputs: dict = field(default_factory=dict)
    not_run: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def figure(self, name, figure):
        outcome = self.outcomes.get(name)
        if outcome is None or not outcome.ok:
            return None
        return outcome.figures[figure]


def first_round(settings, netlists, results):
    decks = []
    chains = {}
    for corner in CORNERS.values():
        own = settings.slots[point_name(corner, corner.temp)]
        for kind in INVERTERS:
            gate = GATES[kind]
            width = precharge_width(gate, own)
            decks.append(precharge_deck(gate, corner, netlists, settings.highest_0, settings.wire_cap, width))
            decks.append(
                evaluate_deck(
                    gate, corner, netlists, "stated", settings.lowest_1, settings.highest_0, settings.wire_cap, width
                )
            )
        decks.append(capacitance_deck(corner, netlists, settings.highest_0, settings.lowest_1, settings.wire_cap))
        for temp in CHAIN_TEMPS:
            slots = settings.slots[point_name(corner, temp)]
            for chain in CHAINS.values():
                # A point whose widths leave no long slot is a failure of that
                # point, so the other chains still run
                levels = (settings.highest_0, settings.lowest_1)
                try:
                    timing = chain_timing(chain, corner, slots)
                    deck, reads = chain_deck(
                        corner, temp, netlists, chain, timing, settings.bits, *levels, settings.wire_cap
                    )
                except ValueError as problem:
                    name = f"{chain.prefix}_{corner.name}_{temp_label(temp)}"
                    results.not_run[(chain.name, corner.name, temp)] = str(problem)
                    results.failures.append(f"{name}: not run, {problem}")
                    continue
                decks.append(deck)
                chains[(chain.name, corner.name, temp)] = (deck.name, reads)
            decks.append(
                nand3_evaluate_deck(
                    corner, temp, netlists, "stated", settings.lowest_1, settings.lowest_1, settings.highest_0,
                    settings.wire_cap,
                )
            )
    return decks, chains


def second_round(settings, netlists, results):
    # Evaluate once more at the lowest held high that a chain saw: the
    # inverters at the corner's own temperature, the NAND3 at every point
    decks = []
    for corner in CORNERS.values():
        own = settings.slots[point_name(corner, corner.temp)]
        chain = results.chains.get(("inverters", corner.name, corner.temp))
        for kind in INVERTERS:
            gate = GATES[kind]
            if chain is None:
                why = chain_missing(results, "inverters", corner, corner.temp)
                results.failures.append(f"evaluate_{kind}_{corner.name}_measured: not run, {why}")
                continue
            results.measured[corner.name] = chain.lowest_high
            decks.append(
                evaluate_deck(
                    gate, corner, netlists, "measured", chain.lowest_high, settings.highest_0, settings.wire_cap,
                    precharge_width(gate, own),
                )
            )
        for temp in CHAIN_TEMPS:
            level = results.nand3_inputs.get((corner.name, temp))
            if level is None:
                name = f"evaluate_t2_{corner.name}_{temp_label(temp)}_measured"
                results.failures.append(f"{name}: not run, {chain_missing(results, 'nand3', corner, temp)}")
                continue
            decks.append(
                nand3_evaluate_deck(
                    corner, temp, netlists, "measured", level, settings.lowest_1, settings.highest_0, settings.wire_cap
                )
            )
    return decks


def chain_missing(results, name, corner, temp):
    if (name, corner.name, temp) in results.not_run:
        return "its chain was not run"
    return "its chain run failed"


def run_bench(settings, workdir, workers):
    netlists = load_netlists(settings.netlist_dir)
    results = Results(settings)
    decks, chains = first_round(settings, netlists, results)
    for outcome in run_decks(decks, workdir, workers):
        results.outcomes[outcome.name] = outcome
        if not outcome.ok:
            results.failures.append(outcome.error)

    for (name, corner, temp), (deck_name, reads) in chains.items():
        outcome = results.outcomes[deck_name]
        if not outcome.ok:
            continue
        levels = (settings.highest_0, settings.lowest_1)
        results.chains[(name, corner, temp)] = judge_chain(reads, outcome.figures, *levels)
        if CHAINS[name].holds_nand3:
            results.nand3_inputs[(corner, temp)] = lowest_high_read_by(reads, outcome.figures, "t2")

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

    for outcome in run_decks(second_round(settings, netlists, results), workdir, workers):
        results.outcomes[outcome.name] = outcome
        if not outcome.ok:
            results.failures.append(outcome.error)
    return results


# Results file

def volts(value):
    return "failed" if value is None else f"{value:.3f}"


def nanoseconds(value):
    return "failed" if value is None else f"{value * 1e9:.3f}"


def long_slot(mhz, width):
    return 0.5e-6 / mhz - GAP - width


def slot_rows(results):
    rows = [
        "| corner | temp (C) | chain | clock (MHz) | w1 (ns) | w3 (ns) | t2 (ns) | t4 (ns) | run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for temp in CHAIN_TEMPS:
            slots = results.settings.slots[point_name(corner, temp)]
            for chain in CHAINS.values():
                mhz = chain_clock(chain, corner, slots)
                w1, w3 = chain_widths(chain, slots)
                run = "not run" if (chain.name, corner.name, temp) in results.not_run else "yes"
                rows.append(
                    f"| {corner.name} | {temp:g} | {chain.name} | {mhz:g} | {w1 * 1e9:.2f} | {w3 * 1e9:.2f} "
                    f"| {long_slot(mhz, w1) * 1e9:.2f} | {long_slot(mhz, w3) * 1e9:.2f} | {run} |"
                )
    return rows


def chain_rows(results, chain):
    rows = [
        "| corner | VDD (V) | temp (C) | clock (MHz) | reads | errors | lowest held high (V) "
        "| highest held low (V) | margin (mV) | wrong reads by node |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for temp in CHAIN_TEMPS:
            figures = results.chains.get((chain.name, corner.name, temp))
            mhz = chain_clock(chain, corner, results.settings.slots[point_name(corner, temp)])
            head = (
                f"| {corner.name} | {corner.vdd:g} | {temp:g} | {mhz:g} "
                f"| {len(results.settings.bits) * chain.reads_per_bit}"
            )
            if (chain.name, corner.name, temp) in results.not_run:
                rows.append(f"{head} | not run | not run | not run | not run | not run |")
                continue
            if figures is None:
                rows.append(f"{head} | failed | failed | failed | failed | failed |")
                continue
            wrong = ", ".join(f"{node} {count}" for node, count in figures.wrong) or "none"
            rows.append(
                f"{head} | {figures.errors} | {volts(figures.lowest_high)} | {volts(figures.highest_low)} "
                f"| {figures.margin * 1e3:.0f} | {wrong} |"
            )
    return rows


def results_text(results, command):
    settings = results.settings
    lines = [
        "# Swing bench results",
        "",
        f"Netlists from `{settings.netlist_dir}`, made by `{command}`. The short slots are those that the sizing "
        f"sweep names for each point, read from `{settings.slots_path}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| highest 0 | {settings.highest_0:g} V |",
        f"| lowest 1 | {settings.lowest_1:g} V |",
        f"| wire capacitance per dynamic net | {settings.wire_cap * 1e15:g} fF |",
        f"| gaps, phase edges (0 to 100 %) | {GAP * 1e9:g} ns, {EDGE * 1e12:g} ps |",
        f"| source ramp | {SOURCE_RAMP * 1e9:g} ns |",
        f"| chain bits, seed | {len(settings.bits)}, {SEED} |",
        f"| B and C of fq_nand3_t2 | the lowest 1, {settings.lowest_1:g} V |",
        "",
        "## Short slots",
        "",
        "The widths come from the sizing sweep and are taken as the widths of P1 (w1) and P3 (w3) at the gate pins. "
        "The shift chain runs at the rated clock with the P3 width of the register slice, and the chain with "
        "fq_nand3_t2 at the highest clock that the sweep gives a block with that gate, with the P3 width of such a "
        "block. A chain whose widths leave no long slot (t2 or t4 not longer than a phase edge) is not run, and "
        "that point fails.",
        "",
        *slot_rows(results),
        "",
        "## Precharged high",
        "",
        "Y at the end of its precharge slot (precharge phase fully low), A at the highest 0. The precharge phase is "
        "high for w1 (fq_inv_t1) or for the register slice's w3 (fq_inv_t3) of the point at the corner's own "
        "temperature.",
        "",
        "| cell | corner | VDD (V) | temp (C) | precharge (ns) | high (V) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        own = settings.slots[point_name(corner, corner.temp)]
        for kind in INVERTERS:
            gate = GATES[kind]
            value = results.figure(f"precharge_{kind}_{corner.name}", "vpre")
            lines.append(
                f"| {gate.cell} | {corner.name} | {corner.vdd:g} | {corner.temp:g} "
                f"| {precharge_width(gate, own) * 1e9:.2f} | {volts(value)} |"
            )

    lines += [
        "",
        "## Evaluate time",
        "",
        "From the 50 % fall of the precharge phase, which opens evaluate, to Y falling through the highest 0. "
        "The measured A is the lowest held high of the chain at the same corner and temperature. "
        "The long slot is t2 or t4 of the shift chain at the same point.",
        "",
        "| cell | corner | VDD (V) | temp (C) | A (V) | evaluate (ns) | long slot (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        own = settings.slots[point_name(corner, corner.temp)]
        slot = long_slot(CHAIN_MHZ[corner.name], 0)
        for kind in INVERTERS:
            gate = GATES[kind]
            for label, level in (("stated", settings.lowest_1), ("measured", results.measured.get(corner.name))):
                value = results.figure(f"evaluate_{kind}_{corner.name}_{label}", "tev")
                lines.append(
                    f"| {gate.cell} | {corner.name} | {corner.vdd:g} | {corner.temp:g} | {volts(level)} "
                    f"| {nanoseconds(value)} | {(slot - precharge_width(gate, own)) * 1e9:.2f} |"
                )

    lines += [
        "",
        "## Evaluate time of fq_nand3_t2",
        "",
        "From the 50 % rise of P3, which opens evaluate after P2 has precharged Y for t1 and t2 at the rated "
        "clock, to Y falling through the highest 0. The measured A is the lowest held high that the chain with "
        "fq_nand3_t2 delivered to a NAND3 input at the same point. The gate must finish within t3, which is w3 "
        "of the point.",
        "",
        "| corner | VDD (V) | temp (C) | A (V) | B and C (V) | evaluate (ns) | t3 (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for temp in CHAIN_TEMPS:
            measured = results.nand3_inputs.get((corner.name, temp))
            for label, level in (("stated", settings.lowest_1), ("measured", measured)):
                value = results.figure(f"evaluate_t2_{corner.name}_{temp_label(temp)}_{label}", "tev")
                lines.append(
                    f"| {corner.name} | {corner.vdd:g} | {temp:g} | {volts(level)} | {volts(settings.lowest_1)} "
                    f"| {nanoseconds(value)} | {settings.slots[point_name(corner, temp)].w3 * 1e9:.2f} |"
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
        for kind in INVERTERS:
            net = f"{GATES[kind].cell} Y to {GATES[RECEIVER[kind]].cell} A"
            if table is None:
                lines.append(f"| {net} | {corner.name} | failed | failed | failed | failed | failed |")
                continue
            wire, driver, receiver, total = table[kind]
            lines.append(
                f"| {net} | {corner.name} | {wire * 1e15:.2f} | {driver * 1e15:.2f} | {receiver * 1e15:.2f} "
                f"| {total * 1e15:.2f} | {(wire + driver) / receiver:.2f} |"
            )

    inverters = CHAINS["inverters"]
    nand3 = CHAINS["nand3"]
    lines += [
        "",
        "## Shift chain",
        "",
        f"{inverters.describe()} (the last one only a load) on ideal nested phases, with the clock and short "
        "slots of its point in the table of short slots. Each of y1 to "
        f"y{inverters.reads_per_bit} is read when its reader's evaluate ends (50 % fall of the reader's control "
        "phase). A read is wrong when a 1 lies below the lowest 1 or a 0 above the highest 0, and the margin is the "
        "least distance of a read from its level.",
        "",
        *chain_rows(results, inverters),
        "",
        "## Chain with fq_nand3_t2",
        "",
        f"{nand3.describe()} (the last one only a load), read and judged as the shift chain. Each fq_nand3_t2 takes "
        "the chain on A, evaluates in t3 and is read by the type 3 gate after it when t4 ends. Its B and C are held "
        "at the lowest 1. The clock is the one that the sizing sweep gives a block with fq_nand3_t2, at most the "
        "rated clock.",
        "",
        *chain_rows(results, nand3),
    ]

    if results.failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {failure}" for failure in results.failures]
    lines.append("")
    return "\n".join(lines)


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m flank_quad.swing", description="Swing bench of the type 1 and type 3 inverters and fq_nand3_t2"
    )
    parser.add_argument(
        "--netlist-dir", required=True, type=Path, help="folder holding the netlists of the bench's cells"
    )
    parser.add_argument("--out", required=True, type=Path, help="results file (Markdown)")
    parser.add_argument("--work", type=Path, default=Path("build/swing"), help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration that states the swing")
    parser.add_argument("--wire-cap", type=float, default=WIRE_CAP * 1e15, help="fF per dynamic net")
    parser.add_argument(
        "--slots", type=Path, default=SLOTS_FILE, help="short slots per point, as the sizing sweep writes them"
    )
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parse_arguments(arguments)
    try:
        highest_0, lowest_1 = stated_swing(options.config)
    except LevelError as problem:
        print(f"swing: {problem}", file=sys.stderr)
        return 2
    try:
        slots = read_short_slots(options.slots)
    except SlotError as problem:
        print(f"swing: {problem}", file=sys.stderr)
        return 2
    settings = Settings(
        netlist_dir=options.netlist_dir,
        highest_0=highest_0,
        lowest_1=lowest_1,
        slots=slots,
        slots_path=options.slots,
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
