import argparse
import math
import random
import sys
import tomllib
from bisect import bisect_left
from dataclasses import dataclass, field, replace
from pathlib import Path

from flank_quad.clocks import BLOCK_CLOCKS, ClockError, read_block_clocks
from flank_quad.levels import CONFIG, LevelError, stated_swing
from flank_quad.netlist import NetlistError, read_subckts
from flank_quad.ngspice import DEFAULT_WORKERS, Deck, run_decks
from flank_quad.waves import crossings, read_wave

WIRE_CAP = 1e-15
SEED = 4
BITS = 24
# The chain with fq_nand3_t2 runs on the extracted phase cells, about ten
# times slower than on ideal phases, so it reads a shorter sequence.
NAND3_BITS = 8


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

    def windows_until(self, phase, time):
        return phase_windows(self, phase, cycle_of(self, time) + 2)

    def source_begin(self, cycle):
        return self.cycle_start(cycle)

    def source_fall(self, cycle):
        return self.cycle_start(cycle) + self.short_slot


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


def shift_timing(corner, slots):
    return Timing(1e-6 / CHAIN_MHZ[corner.name], short_slot=slots.w1, p3_slot=slots.w3_register)


# Block clocks
#
# The phases bench writes the clock of a block with fq_nand3_t2 for each
# point, and the chain with fq_nand3_t2 runs at it.
CLOCKS_FILE = BLOCK_CLOCKS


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
        begin = timing.source_begin(cycle)
        if level != lowest_1:
            points += [(begin, level), (begin + SOURCE_RAMP, lowest_1)]
            level = lowest_1
        if bit == 0:
            fall = timing.source_fall(cycle)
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

SOURCE_CELL = "fq_ss"
GENERATOR_CELL = "fq_cs_x1"
PHASE_CELL_PORTS = {
    SOURCE_CELL: ("CLK", "REF", "SS1", "SS2", "VDD", "VSS"),
    GENERATOR_CELL: ("SS1", "SS2", "P1", "P2", "P3", "P4", "VDD", "VSS"),
}

# Nets inside fq_ss that the operating point of the phase cells is guessed on
SOURCE_GUESS = {"slot_low": 1, "slot_high": 0, "first_node": 1, "third_node": 1}


def load_cell(directory, cell, expected_ports):
    # Flat folders (build/extracted) and one folder per cell (cells/) both work
    candidates = [Path(directory) / f"{cell}.spice", Path(directory) / cell / f"{cell}.spice"]
    path = next((candidate for candidate in candidates if candidate.is_file()), None)
    if path is None:
        raise NetlistError(f"netlist of {cell} not found: neither {candidates[0]} nor {candidates[1]} exists")
    text = path.read_text()

    subckts = read_subckts(path)
    if cell not in subckts:
        raise NetlistError(f"{path}: no .subckt {cell}")
    ports = tuple(port.upper() for port in subckts[cell].ports)
    if ports != expected_ports:
        raise NetlistError(f"{path}: ports of {cell} are {' '.join(ports)}, expected {' '.join(expected_ports)}")

    # An extracted netlist may end in .end, which would end the deck early
    kept = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(kept), path


def load_netlist(directory, gate):
    return load_cell(directory, gate.cell, gate.ports)[0]


def netlist_nets(text):
    words = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            words.update(word.lower() for word in line.replace("+", " ").split() if "=" not in word)
    return words


def load_phase_cell(directory, cell):
    text, path = load_cell(directory, cell, PHASE_CELL_PORTS[cell])
    if cell == SOURCE_CELL:
        missing = [net for net in SOURCE_GUESS if net not in netlist_nets(text)]
        if missing:
            raise NetlistError(
                f"{path}: no net {', '.join(missing)} in {cell}, which the operating point guess of the chain "
                "with fq_nand3_t2 needs"
            )
    return text


def load_netlists(directory):
    netlists = {kind: load_netlist(directory, gate) for kind, gate in GATES.items()}
    for cell in PHASE_CELL_PORTS:
        netlists[cell] = load_phase_cell(directory, cell)
    return netlists


# Decks

def instance(name, gate, inputs, y, phases):
    if len(inputs) != len(gate.inputs):
        raise ValueError(f"{gate.cell} takes {len(gate.inputs)} inputs, got {len(inputs)}")
    return f"X{name} {' '.join(inputs)} {phases[gate.precharge]} {phases[gate.control]} {y} vdd 0 {gate.cell}"


def deck_text(title, corner, temp, netlists, body, stop, measures):
    return control_deck(title, corner, temp, netlists, body, [f"tran {STEP:.3e} {stop:.6e}", *measures])


def control_deck(title, corner, temp, netlists, body, control, cells=()):
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {temp:g}",
        *(netlists[kind] for kind in GATES),
        *(netlists[cell] for cell in cells),
        f"Vdd vdd 0 {corner.vdd:g}",
        *body,
        ".control",
        *control,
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


def read_plan(kinds, bits):
    # Node y(n) is the output of gate n and holds bit k, inverted at odd n. It
    # is read when gate n + 1 stops evaluating, in the first of that gate's
    # evaluate slots after gate n evaluated.
    check_chain(kinds)
    plan = []
    for k, bit in enumerate(bits):
        slot = 4 * k + EVALUATE_SLOT[SOURCE_TYPE]
        for position, kind in enumerate(kinds):
            slot = next_evaluate(slot, GATES[kind].type)
            if position:
                expected = bit if position % 2 == 0 else 1 - bit
                plan.append((f"y{position}", k, expected, kind, slot // 4))
    return plan


def chain_reads(timing, kinds, bits):
    return [
        Read(node, bit, expected, timing.evaluate_end(GATES[kind], cycle), kind)
        for node, bit, expected, kind, cycle in read_plan(kinds, bits)
    ]


def chain_cycles(kinds, bits):
    return max(cycle for *_, cycle in read_plan(kinds, bits)) + 1


def evaluate_windows(phases, gate):
    # A gate evaluates while its control phase is high and its top phase low
    tops = phases[gate.precharge]
    windows = []
    for rise, fall in phases[gate.control]:
        opens = max([rise] + [top_fall for top_rise, top_fall in tops if top_rise < fall and top_fall <= fall])
        if opens < fall - TOLERANCE:
            windows.append((opens, fall))
    return windows


def check_reads(timing, kinds, reads):
    # Each read is checked against the phase windows, independently of the
    # slot arithmetic of chain_reads. The reader must stop evaluating at the
    # read, and the driver must hold, with its top and control phases low,
    # from the end of the evaluate that formed the bit until the read.
    last = max(read.time for read in reads)
    phases = {phase: timing.windows_until(phase, last) for phase in PHASES}
    evaluates = {kind: evaluate_windows(phases, GATES[kind]) for kind in set(kinds)}

    def high_within(phase, begin, end):
        return any(rise < end - TOLERANCE and fall > begin + TOLERANCE for rise, fall in phases[phase])

    paths = {}
    for read in reads:
        paths.setdefault(read.bit, {})[read.node] = read
    for bit, path in paths.items():
        settled = timing.source_fall(bit) + SOURCE_RAMP
        moves = timing.source_begin(bit + 1)
        first = [end for opens, end in evaluates[kinds[0]] if opens >= settled and end <= moves]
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


def chain_body(chain, phases, lowest_1, wire_cap):
    body = []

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
    return body


def chain_deck(corner, temp, netlists, chain, timing, bits, highest_0, lowest_1, wire_cap):
    reads = chain_reads(timing, chain.kinds, bits)
    check_reads(timing, chain.kinds, reads)
    cycles = cycle_of(timing, max(read.time for read in reads)) + 1
    phases = {phase: phase.lower() for phase in PHASES}
    body = [
        waveform(phase, phase.lower(), pulse_points(phase_windows(timing, phase, cycles), corner.vdd)) for phase in PHASES
    ]
    body.append(waveform("source", "source", source_points(timing, bits, highest_0, lowest_1)))
    body += chain_body(chain, phases, lowest_1, wire_cap)

    measures = [f"meas tran {read.figure} find v({read.node}) at={read.time:.6e}" for read in reads]
    name = f"{chain.prefix}_{corner.name}_{temp_label(temp)}"
    stop = timing.cycle_start(cycles)
    text = deck_text(name, corner, temp, netlists, body, stop, measures)
    return Deck(name, text, tuple(read.figure for read in reads)), reads


# Chain on the phases of fq_ss and fq_cs_x1
#
# The chain with fq_nand3_t2 runs on the phases that fq_ss and fq_cs_x1 make
# from an ideal CLK, with REF at the lowest 1, and its reads are timed after
# the run from the 50 % crossings of P1 to P4 in the run's own waveform.
# Cycle k runs from a 50 % rise of CLK to the next. CLK runs one cycle
# before cycle 0 from the CLK-low state that the .nodeset guesses, and a
# phase that has not settled by cycle 0 fails the edge check. The source
# moves while CLK is high: it ramps to the lowest 1 from SOURCE_DELAY after
# the rise of CLK and, for a 0, back to the highest 0 from a quarter period
# after that rise. The read check confirms that it holds while the first
# gate evaluates and until P4 has fallen.
#
# Each phase line carries the 40 fF stand-in of the phases bench for the
# block's gates and routing, and the chain's own gates on top of it.
#
# The simulator runner stops a run at its hang guard, and a run on the
# extracted cells at ss and -40 C gets through only about 800 ns of
# simulated time before that. The bits are therefore split over decks of at
# most DECK_SPAN each. A deck also runs the bit before its first read bit,
# unread, so that every read node held the same bit before as in one run.
PHASE_STAND_IN = 40e-15
WARMUP_CYCLES = 1
LEAD_BITS = 1
DECK_SPAN = 600e-9
SOURCE_DELAY = 1e-9
PHASE_STEP = 1e-12
PHASE_MAX_STEP = 5e-12
WAVE_FILE = "wave.txt"
FIRST_HALF = ("P1", "P2")


class PhaseError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    period: float

    def __post_init__(self):
        if self.period / 4 <= SOURCE_DELAY + SOURCE_RAMP:
            raise ValueError(
                f"a clock period of {self.period * 1e9:g} ns leaves the bench source no time to settle, "
                f"it needs more than {4 * (SOURCE_DELAY + SOURCE_RAMP) * 1e9:g} ns"
            )

    def rise(self, cycle):
        return START + EDGE / 2 + (cycle + WARMUP_CYCLES) * self.period

    def source_begin(self, cycle):
        return self.rise(cycle) + SOURCE_DELAY

    def source_fall(self, cycle):
        return self.rise(cycle) + self.period / 4

    def stop(self, cycles):
        # Half a cycle past the last one, so that the P4 fall that ends it is in the file
        return self.rise(cycles) + self.period / 2


@dataclass(frozen=True)
class Part:
    start: int
    first: int
    end: int

    @property
    def label(self):
        return f"bits{self.first:02d}_{self.end - 1:02d}"


def deck_parts(count, clock, kinds):
    # A deck of n read bits after a lead bit holds the cycles of n + 1 bits
    # and the cycles in which the last bit passes the rest of the chain
    drain = chain_cycles(kinds, [0]) - 1
    cycles = 0
    while clock.stop(cycles + 1) <= DECK_SPAN:
        cycles += 1
    capacity = cycles - LEAD_BITS - drain
    if capacity < 1:
        raise ValueError(
            f"a clock period of {clock.period * 1e9:g} ns fits no read bit into a deck of {DECK_SPAN * 1e9:g} ns"
        )
    decks = math.ceil(count / capacity)
    bounds = [round(index * count / decks) for index in range(decks + 1)]
    return [Part(max(0, first - LEAD_BITS), first, end) for first, end in zip(bounds, bounds[1:])]


def clock_source(corner, clock):
    high = clock.period / 2 - EDGE
    return f"Vclk clk 0 pulse(0 {corner.vdd:g} {START:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {clock.period:.6e})"


def phase_nodeset(corner):
    # Newton from a zero guess fails on fq_ss and fq_cs_x1 at some points, so
    # the operating point starts from a guess of the CLK-low state, with the
    # slot latch reset and both replica nodes precharged.
    guess = {"ss1": 0, "ss2": 0, "p1": 0, "p2": 0, "p3": 0, "p4": 1}
    guess.update({f"xsource.{net}": level for net, level in SOURCE_GUESS.items()})
    return ".nodeset " + " ".join(f"v({node})={level * corner.vdd:g}" for node, level in guess.items())


def wave_nodes(chain):
    return (*(phase.lower() for phase in PHASES), *(f"y{position}" for position in range(1, len(chain.kinds))))


def phases_chain_deck(name, corner, temp, netlists, clock, bits, highest_0, lowest_1, wire_cap):
    chain = CHAINS["nand3"]
    stop = clock.stop(chain_cycles(chain.kinds, bits))
    phases = {phase: phase.lower() for phase in PHASES}
    body = [
        clock_source(corner, clock),
        f"Vref ref 0 {lowest_1:.6g}",
        f"Xsource clk ref ss1 ss2 vdd 0 {SOURCE_CELL}",
        f"Xgenerator ss1 ss2 p1 p2 p3 p4 vdd 0 {GENERATOR_CELL}",
        *(f"C{phase.lower()} {phase.lower()} 0 {PHASE_STAND_IN:.6e}" for phase in PHASES),
        waveform("source", "source", source_points(clock, bits, highest_0, lowest_1)),
        *chain_body(chain, phases, lowest_1, wire_cap),
        phase_nodeset(corner),
    ]
    columns = " ".join(f"v({node})" for node in wave_nodes(chain))
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        # wrdata keeps six digits by default, too few for the times of a long run
        "set numdgt=12",
        f"save {columns}",
        # With a 20 ps max step, runs of fq_ss and fq_cs_x1 sometimes stopped
        # with a timestep too small at a CLK edge, so the step is held to 5 ps
        f"tran {PHASE_STEP:.3e} {stop:.6e} 0 {PHASE_MAX_STEP:.3e}",
        f"wrdata {WAVE_FILE} {columns}",
    ]
    text = control_deck(name, corner, temp, netlists, body, control, (SOURCE_CELL, GENERATOR_CELL))
    return Deck(name, text, ()), stop


@dataclass(frozen=True)
class SimulatedPhases:
    clock: Clock
    windows: dict

    def evaluate_end(self, gate, cycle):
        windows = self.windows[gate.control]
        if not 0 <= cycle < len(windows):
            raise PhaseError(f"{gate.control} has no window in cycle {cycle}")
        return windows[cycle][1]

    def windows_until(self, phase, time):
        return list(self.windows[phase])

    def source_begin(self, cycle):
        return self.clock.source_begin(cycle)

    def source_fall(self, cycle):
        return self.clock.source_fall(cycle)


def wave_column(wave, node):
    key = f"v({node})"
    if key not in wave:
        raise PhaseError(f"the run's waveform has no column {key}")
    return wave[key]


def simulated_phases(wave, clock, cycles, level):
    # P1 and P2 rise once while CLK is high and P3 and P4 once while it is
    # low, and each falls within a period of its rise
    if "time" not in wave:
        raise PhaseError("the run's waveform has no time column")
    times = wave["time"]
    windows = {}
    for phase in PHASES:
        edges = crossings(times, wave_column(wave, phase.lower()), level)
        rises = [time for time, rising in edges if rising]
        falls = [time for time, rising in edges if not rising]
        half = "high" if phase in FIRST_HALF else "low"
        offset = 0.0 if phase in FIRST_HALF else clock.period / 2
        found = []
        for cycle in range(cycles):
            begin = clock.rise(cycle) + offset
            inside = [time for time in rises if begin <= time < begin + clock.period / 2]
            if len(inside) != 1:
                raise PhaseError(
                    f"{phase} rises {len(inside)} times while CLK is {half} in cycle {cycle} "
                    f"({begin * 1e9:.3f} to {(begin + clock.period / 2) * 1e9:.3f} ns), not once"
                )
            rise = inside[0]
            fall = next((time for time in falls if time > rise), None)
            if fall is None or fall >= begin + clock.period:
                raise PhaseError(f"{phase} does not fall within a period of its rise at {rise * 1e9:.3f} ns")
            found.append((rise, fall))
        stray = [time for time in rises if clock.rise(0) <= time < clock.rise(cycles)]
        if len(stray) != cycles:
            extra = sorted(set(stray) - {rise for rise, _ in found})
            raise PhaseError(f"{phase} also rises at {', '.join(f'{time * 1e9:.3f}' for time in extra)} ns")
        windows[phase] = tuple(found)
    return SimulatedPhases(clock, windows)


def value_at(times, values, time):
    index = bisect_left(times, time)
    if index < len(times) and times[index] == time:
        return values[index]
    if index == 0 or index == len(times):
        raise PhaseError(f"no waveform at {time * 1e9:.3f} ns")
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def measure_phases_chain(wave, clock, corner, bits, lead=0, offset=0):
    # The first lead bits are not read, and bit k of the deck is bit k + offset of the chain
    chain = CHAINS["nand3"]
    phases = simulated_phases(wave, clock, chain_cycles(chain.kinds, bits), corner.vdd / 2)
    reads = [read for read in chain_reads(phases, chain.kinds, bits) if read.bit >= lead]
    check_reads(phases, chain.kinds, reads)
    times = wave["time"]
    reads = [replace(read, bit=read.bit + offset) for read in reads]
    figures = {read.figure: value_at(times, wave_column(wave, read.node), read.time) for read in reads}
    return phases, reads, figures


def least_slots(phases):
    # The slots as the phases bench times them, the least of each over the cycles
    least = {}
    for cycle in range(len(phases.windows["P1"])):
        (rise1, fall1), (rise2, fall2), (rise3, fall3), (rise4, fall4) = (
            phases.windows[phase][cycle] for phase in PHASES
        )
        slots = {
            "t1": min(fall1, fall2) - max(rise1, rise2),
            "t2": fall2 - fall1,
            "t3": min(fall3, fall4) - max(rise3, rise4),
            "t4": fall4 - fall3,
        }
        for slot, width in slots.items():
            least[slot] = min(least.get(slot, width), width)
    return least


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
    clocks: dict
    clocks_path: Path
    wire_cap: float = WIRE_CAP
    bits: tuple = ()
    nand3_bits: tuple = ()

    def chain_bits(self, chain):
        return self.nand3_bits if chain.holds_nand3 else self.bits


@dataclass
class Results:
    settings: Settings
    outcomes: dict = field(default_factory=dict)
    chains: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    nand3_inputs: dict = field(default_factory=dict)
    phase_slots: dict = field(default_factory=dict)
    not_run: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def figure(self, name, figure):
        outcome = self.outcomes.get(name)
        if outcome is None or not outcome.ok:
            return None
        return outcome.figures[figure]


@dataclass(frozen=True)
class ChainRun:
    chain: Chain
    decks: tuple
    reads: tuple = ()
    clock: Clock | None = None
    parts: tuple = ()


def chain_mhz(settings, chain, corner, temp):
    return settings.clocks[point_name(corner, temp)] if chain.holds_nand3 else CHAIN_MHZ[corner.name]


def chain_run(settings, netlists, chain, corner, temp):
    levels = (settings.highest_0, settings.lowest_1)
    if chain.holds_nand3:
        clock = Clock(1e-6 / chain_mhz(settings, chain, corner, temp))
        decks = []
        parts = []
        for part in deck_parts(len(settings.nand3_bits), clock, chain.kinds):
            name = f"{chain.prefix}_{point_name(corner, temp)}_{part.label}"
            bits = settings.nand3_bits[part.start:part.end]
            deck, stop = phases_chain_deck(name, corner, temp, netlists, clock, bits, *levels, settings.wire_cap)
            decks.append(deck)
            parts.append((part, stop))
        return decks, ChainRun(chain, tuple(deck.name for deck in decks), clock=clock, parts=tuple(parts))
    timing = shift_timing(corner, settings.slots[point_name(corner, temp)])
    deck, reads = chain_deck(corner, temp, netlists, chain, timing, settings.bits, *levels, settings.wire_cap)
    return [deck], ChainRun(chain, (deck.name,), reads=tuple(reads))


def measure_parts(run, outcomes, corner, bits):
    reads = []
    figures = {}
    slots = []
    for outcome, (part, stop) in zip(outcomes, run.parts):
        try:
            wave = read_wave(outcome.folder / WAVE_FILE, stop, PHASE_MAX_STEP)
            phases, part_reads, part_figures = measure_phases_chain(
                wave, run.clock, corner, bits[part.start:part.end], part.first - part.start, part.start
            )
        except ValueError as problem:
            raise PhaseError(f"{part.label}: {problem}") from None
        reads += part_reads
        figures.update(part_figures)
        slots.append(least_slots(phases))
    expected = len(bits) * run.chain.reads_per_bit
    if len(figures) != expected or len(reads) != expected:
        raise PhaseError(f"the decks read {len(figures)} values, not {expected}")
    return reads, figures, {slot: min(least[slot] for least in slots) for slot in slots[0]}


def first_round(settings, netlists, results):
    decks = []
    chains = {}

    # The chains on the phase cells run longest, so they start first
    for chain in sorted(CHAINS.values(), key=lambda chain: not chain.holds_nand3):
        for corner in CORNERS.values():
            for temp in CHAIN_TEMPS:
                # A point whose chain cannot be timed is a failure of that
                # point, so the other chains still run
                try:
                    chain_decks, run = chain_run(settings, netlists, chain, corner, temp)
                except ValueError as problem:
                    name = f"{chain.prefix}_{corner.name}_{temp_label(temp)}"
                    results.not_run[(chain.name, corner.name, temp)] = str(problem)
                    results.failures.append(f"{name}: not run, {problem}")
                    continue
                decks += chain_decks
                chains[(chain.name, corner.name, temp)] = run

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

    for (name, corner, temp), run in chains.items():
        outcomes = [results.outcomes[deck] for deck in run.decks]
        if not all(outcome.ok for outcome in outcomes):
            continue
        try:
            if run.clock is None:
                reads, figures = run.reads, outcomes[0].figures
            else:
                reads, figures, least = measure_parts(run, outcomes, CORNERS[corner], settings.nand3_bits)
                results.phase_slots[(corner, temp)] = least
            levels = (settings.highest_0, settings.lowest_1)
            results.chains[(name, corner, temp)] = judge_chain(reads, figures, *levels)
            if run.chain.holds_nand3:
                results.nand3_inputs[(corner, temp)] = lowest_high_read_by(reads, figures, "t2")
        except ValueError as problem:
            results.failures.append(f"{run.chain.prefix}_{corner}_{temp_label(temp)}: {problem}")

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
        "| corner | temp (C) | clock (MHz) | w1 (ns) | w3 (ns) | t2 (ns) | t4 (ns) | run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        mhz = CHAIN_MHZ[corner.name]
        for temp in CHAIN_TEMPS:
            slots = results.settings.slots[point_name(corner, temp)]
            w1, w3 = slots.w1, slots.w3_register
            run = "not run" if ("inverters", corner.name, temp) in results.not_run else "yes"
            rows.append(
                f"| {corner.name} | {temp:g} | {mhz:g} | {w1 * 1e9:.2f} | {w3 * 1e9:.2f} "
                f"| {long_slot(mhz, w1) * 1e9:.2f} | {long_slot(mhz, w3) * 1e9:.2f} | {run} |"
            )
    return rows


def phase_rows(results):
    rows = [
        "| corner | temp (C) | clock (MHz) | t1 (ns) | t2 (ns) | t3 (ns) | t4 (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS.values():
        for temp in CHAIN_TEMPS:
            head = f"| {corner.name} | {temp:g} | {results.settings.clocks[point_name(corner, temp)]:g}"
            least = results.phase_slots.get((corner.name, temp))
            if ("nand3", corner.name, temp) in results.not_run:
                rows.append(f"{head} | not run | not run | not run | not run |")
            elif least is None:
                rows.append(f"{head} | failed | failed | failed | failed |")
            else:
                rows.append(f"{head} | {' | '.join(f'{least[slot] * 1e9:.2f}' for slot in ('t1', 't2', 't3', 't4'))} |")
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
            mhz = chain_mhz(results.settings, chain, corner, temp)
            head = (
                f"| {corner.name} | {corner.vdd:g} | {temp:g} | {mhz:g} "
                f"| {len(results.settings.chain_bits(chain)) * chain.reads_per_bit}"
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
        f"sweep names for each point, read from `{settings.slots_path}`, and the clocks of the chain with "
        f"fq_nand3_t2 are the block clocks read from `{settings.clocks_path}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| highest 0 | {settings.highest_0:g} V |",
        f"| lowest 1 | {settings.lowest_1:g} V |",
        f"| wire capacitance per dynamic net | {settings.wire_cap * 1e15:g} fF |",
        f"| ideal phases: gaps, edges (0 to 100 %) | {GAP * 1e9:g} ns, {EDGE * 1e12:g} ps |",
        f"| source ramp | {SOURCE_RAMP * 1e9:g} ns |",
        f"| chain bits, seed | {len(settings.bits)} for the shift chain, {len(settings.nand3_bits)} for the chain with fq_nand3_t2, {SEED} |",
        f"| B and C of fq_nand3_t2 | the lowest 1, {settings.lowest_1:g} V |",
        f"| REF of fq_ss | the lowest 1, {settings.lowest_1:g} V |",
        f"| CLK of fq_ss | {EDGE * 1e12:g} ps edges (0 to 100 %), 50 % duty, {WARMUP_CYCLES} cycle before a deck's "
        "first bit |",
        f"| decks of the chain with fq_nand3_t2 | at most {DECK_SPAN * 1e9:g} ns each, {LEAD_BITS} unread bit ahead |",
        f"| load on each phase line of fq_cs_x1 | {PHASE_STAND_IN * 1e15:g} fF and the chain's gates |",
        f"| max step on fq_ss and fq_cs_x1 | {PHASE_MAX_STEP * 1e12:g} ps |",
        "",
        "## Short slots of the shift chain",
        "",
        "The widths come from the sizing sweep and are taken as the widths of P1 (w1) and P3 (w3) at the gate pins. "
        "The shift chain runs at the rated clock with the P3 width of the register slice. A point whose widths "
        "leave no long slot (t2 or t4 not longer than a phase edge) is not run, and fails.",
        "",
        *slot_rows(results),
        "",
        "## Phases of the chain with fq_nand3_t2",
        "",
        "fq_ss, with REF at the lowest 1, drives fq_cs_x1 from an ideal CLK at the block clock of the point. The "
        "slots are timed between the 50 % points of P1 to P4 in the chain's own run, as the phases bench times "
        "them, and each is the least over the cycles of the chain's decks. A clock too fast for the bench "
        "source, or too slow for one read bit in a deck, is not run and fails.",
        "",
        *phase_rows(results),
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
        f"{nand3.describe()} (the last one only a load) on the phases of fq_ss and fq_cs_x1 in the table above, "
        "judged as the shift chain. Each fq_nand3_t2 takes the chain on A, evaluates in t3 and is read by the type 3 "
        "gate after it when t4 ends. Its B and C are held at the lowest 1. Each node is read at the 50 % fall of "
        "its reader's control phase as simulated in the same run, and each read is checked against the simulated "
        "phase windows.",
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
    parser.add_argument(
        "--clocks", type=Path, default=CLOCKS_FILE, help="block clocks per point, as the phases bench writes them"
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
    try:
        clocks = read_block_clocks(options.clocks)
    except ClockError as problem:
        print(f"swing: {problem}", file=sys.stderr)
        return 2
    settings = Settings(
        netlist_dir=options.netlist_dir,
        highest_0=highest_0,
        lowest_1=lowest_1,
        slots=slots,
        slots_path=options.slots,
        clocks=clocks,
        clocks_path=options.clocks,
        wire_cap=options.wire_cap * 1e-15,
        bits=tuple(random_bits()),
        nand3_bits=tuple(random_bits(NAND3_BITS)),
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
