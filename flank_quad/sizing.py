import argparse
import csv
import itertools
import math
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from flank_quad.levels import CONFIG, LevelError, stated_swing
from flank_quad.netlist import NetlistError, logical_lines, parse_value, read_cell
from flank_quad.ngspice import DEFAULT_WORKERS, Deck, run_decks
from flank_quad.placer import PlacementError, Placer, chain_from_slots
from flank_quad.slots import SlotMap, SlotMapError, read_slots
from flank_quad.swing import CAP_RAMP, SOURCE_RAMP, STEP, Timing, pulse_points, temp_label, waveform

PHASES = ("P1", "P2", "P3", "P4")
DEVICE = "sg13_lv_nmos"

MARGIN = 0.05
HOLD_ROW = 200e-9
HOLD_LIMIT = 500e-9
HOLD_STEP = 20e-12
EVALUATE_WINDOW = 30e-9
MEASURED_CYCLE = 1
STEP_READ = 0.5e-9

# A falling crossing that may not happen is measured on a copy of the node
# that is pulled down steeply before the end of its window, so that the
# measurement always finds a crossing and never fails the run. A crossing
# within LIMIT_GUARD of the window's end means none was found. Where the
# node may already lie below the threshold when the search begins, the copy
# is also held up for LIMIT_GUARD after that, and the node is then judged
# from its level at the start.
LIMIT_SLOPE = 1e10
LIMIT_GUARD = 0.2e-9


class SizingError(ValueError):
    pass


# Corner points

@dataclass(frozen=True)
class CornerPoint:
    corner: str
    models: str
    vdd: float
    temp: float
    mhz: float

    @property
    def name(self):
        return f"{self.corner}_{temp_label(self.temp)}"

    @property
    def timing(self):
        return Timing(1e-6 / self.mhz)


CORNER_POINTS = (
    CornerPoint("ss", "mos_ss", 1.08, -40, 50),
    CornerPoint("ss", "mos_ss", 1.08, 25, 50),
    CornerPoint("ss", "mos_ss", 1.08, 125, 50),
    CornerPoint("tt", "mos_tt", 1.2, 25, 100),
    CornerPoint("ff", "mos_ff", 1.32, -40, 100),
)
COLD = CORNER_POINTS[0]
HOT = CORNER_POINTS[2]


# Gate types

@dataclass(frozen=True)
class GateType:
    kind: str
    cell: str
    inputs: tuple
    top: str
    control: str
    driver: str
    receiver: str

    @property
    def control_at_y(self):
        return self.kind in ("t1", "t3")

    @property
    def ports(self):
        return (*self.inputs, self.top, self.control, "Y", "VDD", "VSS")

    @property
    def nets(self):
        inner = ("n1",) if self.control_at_y else ("n1", "n2", "n3")
        return set(self.ports) | set(inner)


GATE_TYPES = {
    "t1": GateType("t1", "fq_inv_t1", ("A",), "P1", "P2", driver="t3", receiver="t3"),
    "t3": GateType("t3", "fq_inv_t3", ("A",), "P3", "P4", driver="t1", receiver="t1"),
    "t2": GateType("t2", "fq_nand3_t2", ("A", "B", "C"), "P2", "P3", driver="t1", receiver="t3"),
}


@dataclass(frozen=True)
class Device:
    width: float
    length: float

    def text(self):
        return f"w={self.width:g}u l={self.length:g}u ng=1"


@dataclass(frozen=True)
class Sizes:
    precharge: Device
    control: Device
    logic: Device
    node_cap: float = 0.0

    @property
    def label(self):
        return (
            f"p{self.precharge.width:g}x{self.precharge.length:g}_c{self.control.width:g}x{self.control.length:g}"
            f"_l{self.logic.width:g}x{self.logic.length:g}_n{self.node_cap:g}"
        )

    @property
    def devices(self):
        return (self.precharge, self.control, self.logic)


# Sweep families
#
# Types 1 and 3 share one inverter template and differ only in their phases.
# The ideal phases are the same half a cycle apart, so the inverter is swept
# as a type 1 gate driving a type 3 gate of the same sizes.

@dataclass(frozen=True)
class Family:
    name: str
    kind: str
    present: Sizes
    grid: dict
    receiver_present: bool
    slot: str


INVERTER_PRESENT = Sizes(Device(0.4, 0.3), Device(0.3, 0.13), Device(0.5, 0.3))
NAND3_PRESENT = Sizes(Device(0.4, 0.3), Device(0.8, 0.13), Device(0.8, 0.3))
CONTROL_LENGTH = 0.13
NODE_CAPS = (0.0, 1.0, 2.0, 4.0)

FAMILIES = {
    "inverter": Family(
        "inverter",
        "t1",
        INVERTER_PRESENT,
        {
            "logic_length": (0.3, 0.5, 0.8),
            "logic_width": (0.3, 0.5, 1.0),
            "control_width": (0.3, 0.6),
            "precharge_width": (0.4, 0.8),
            "precharge_length": (0.3, 0.5),
            "node_cap": NODE_CAPS,
        },
        receiver_present=False,
        slot="long",
    ),
    "nand3": Family(
        "nand3",
        "t2",
        NAND3_PRESENT,
        {
            "logic_length": (0.3, 0.5),
            "logic_width": (0.8, 1.2, 1.6),
            "control_width": (0.8, 1.6),
            "precharge_width": (0.4, 0.8),
            "precharge_length": (0.3, 0.5),
            "node_cap": NODE_CAPS,
        },
        receiver_present=True,
        slot="short",
    ),
}
SYMMETRY = Family("inverter_t3", "t3", INVERTER_PRESENT, {}, receiver_present=False, slot="long")


@dataclass(frozen=True)
class Point:
    family: Family
    sizes: Sizes

    @property
    def gate(self):
        return GATE_TYPES[self.family.kind]

    @property
    def receiver(self):
        return GATE_TYPES[self.gate.receiver]

    @property
    def receiver_sizes(self):
        return INVERTER_PRESENT if self.family.receiver_present else self.sizes

    @property
    def name(self):
        return f"{self.family.name}_{self.sizes.label}"

    @property
    def is_present(self):
        return self.sizes == self.family.present


def grid_points(family):
    grid = family.grid
    points = []
    for pl, pw, cw, ll, lw, cap in itertools.product(
        grid["precharge_length"],
        grid["precharge_width"],
        grid["control_width"],
        grid["logic_length"],
        grid["logic_width"],
        grid["node_cap"],
    ):
        sizes = Sizes(Device(pw, pl), Device(cw, CONTROL_LENGTH), Device(lw, ll), cap)
        points.append(Point(family, sizes))
    return points


def present_points(family):
    present = family.present
    return [
        Point(family, Sizes(present.precharge, present.control, present.logic, cap)) for cap in family.grid["node_cap"]
    ]


# Wiring of the extracted cells

@dataclass(frozen=True)
class Wiring:
    cell: str
    coupling: dict

    @property
    def total(self):
        return sum(self.coupling.values())


def base_net(net):
    return net.split("__")[0]


def read_wiring(directory, gate):
    path = Path(directory) / f"{gate.cell}.spice"
    if not path.is_file():
        raise SizingError(
            f"extracted netlist {path} is missing: run `signoff extract signoff/fq.toml` (make extract) first"
        )
    inside = False
    seen = False
    coupling = {}
    try:
        lines = logical_lines(path.read_text())
    except NetlistError as problem:
        raise SizingError(f"{path}: {problem}") from None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == gate.cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise SizingError(f"{path}: cannot read capacitor {line!r}")
            ends = [base_net(words[1]), base_net(words[2])]
            if ends.count("Y") != 1:
                continue
            other = ends[1] if ends[0] == "Y" else ends[0]
            # Nets that the template does not have are lumped onto VSS
            if other not in gate.nets:
                other = "VSS"
            try:
                value = parse_value(words[3])
            except NetlistError:
                raise SizingError(f"{path}: capacitor {words[0]} has no readable value ({words[3]!r})") from None
            coupling[other] = coupling.get(other, 0.0) + value
    if not seen:
        raise SizingError(f"{path}: no .subckt {gate.cell}")
    return Wiring(gate.cell, coupling)


def read_all_wiring(directory):
    return {kind: read_wiring(directory, gate) for kind, gate in GATE_TYPES.items()}


# Netlists

def device_lines(gate, sizes):
    top, control = gate.top, gate.control
    precharge = f"XPRE {top} {top} Y VSS {DEVICE} {sizes.precharge.text()}"
    if gate.control_at_y:
        return [
            precharge,
            f"XCTL Y {control} n1 VSS {DEVICE} {sizes.control.text()}",
            f"XA n1 A {top} VSS {DEVICE} {sizes.logic.text()}",
        ]
    return [
        precharge,
        f"XA Y A n1 VSS {DEVICE} {sizes.logic.text()}",
        f"XB n1 B n2 VSS {DEVICE} {sizes.logic.text()}",
        f"XC n2 C n3 VSS {DEVICE} {sizes.logic.text()}",
        f"XCTL n3 {control} {top} VSS {DEVICE} {sizes.control.text()}",
    ]


def subckt_text(gate, sizes, wiring=None):
    lines = [f".subckt {gate.cell} {' '.join(gate.ports)}", *device_lines(gate, sizes)]
    if wiring is not None:
        for net, value in sorted(wiring.coupling.items()):
            lines.append(f"Cwire_{net} Y {net} {value:.6e}")
    if sizes.node_cap > 0:
        lines.append(f"Cnode Y VSS {sizes.node_cap * 1e-15:.6e}")
    lines.append(f".ends {gate.cell}")
    return "\n".join(lines)


# Width

@dataclass(frozen=True)
class Width:
    sites: int
    refusal: str | None = None

    @property
    def drawn(self):
        return self.refusal is None


def placed_width(gate, sizes, cells=Path("cells")):
    # Only the strips of the cell's slot map are kept, so that no extra
    # output diffusion for node capacitance is counted in the width
    cell_map = read_slots(Path(cells) / gate.cell / f"{gate.cell}.slots.toml")
    slot_map = SlotMap(cell_map.strips, cell_map.bridges)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{gate.cell}.spice"
        path.write_text(subckt_text(gate, sizes) + "\n")
        cell = read_cell(path, gate.cell)
    placer = Placer()
    try:
        placer.draw(cell, slot_map)
        return Width(placer.sites)
    except PlacementError as problem:
        # The columns still give the width the strip would take
        sites = Placer().place(chain_from_slots(cell, slot_map))
        return Width(sites, str(problem))


# Waveforms

def windows(timing, phase, cycles):
    rise, fall = timing.phase_edges()[phase]
    return [(timing.cycle_start(k) + rise, timing.cycle_start(k) + fall) for k in cycles]


@dataclass(frozen=True)
class Marks:
    precharge_end: float
    opens: float
    control_fall: float
    reader_end: float
    next_precharge: float
    reader_precharge: tuple | None


def marks(gate, timing, cycle):
    edges = timing.phase_edges()
    start = timing.cycle_start(cycle)
    following = timing.cycle_start(cycle + 1)
    precharge_end = start + edges[gate.top][1]
    opens = precharge_end if gate.control_at_y else start + edges[gate.control][0]
    control_fall = start + edges[gate.control][1]
    next_precharge = following + edges[gate.top][0]
    reader = GATE_TYPES[gate.receiver]
    reader_fall = edges[reader.control][1]
    reader_end = min(t for t in (start + reader_fall, following + reader_fall) if t > control_fall)
    rise, fall = edges[reader.top]
    slots = [(begin + rise, begin + fall) for begin in (start, following)]
    inside = [window for window in slots if control_fall < window[0] < next_precharge]
    return Marks(precharge_end, opens, control_fall, reader_end, next_precharge, inside[0] if inside else None)


def held_low_windows(at, edge):
    # The reader's precharge lifts a held 0 while the reader's logic device
    # has its source high and cannot conduct, so that slot is left out up to
    # the end of the falling edge that opens the reader's evaluate.
    begin, end = at.control_fall - edge / 2, at.next_precharge - edge / 2
    if at.reader_precharge is None:
        return [(begin, end)]
    rise, fall = at.reader_precharge
    return [(begin, rise - edge / 2), (fall + edge / 2, end)]


def input_points(gate, timing, bits, highest_0, lowest_1):
    # The input moves as its driver's output does: it rises to the lowest 1
    # when the driver precharges and, for a 0, falls back to the highest 0
    # once the driver's evaluate opens. Bit k is valid through the gate's
    # evaluate of cycle k.
    driver = GATE_TYPES[gate.driver]
    rise, fall = timing.phase_edges()[driver.top]
    level = {0: highest_0, 1: lowest_1}
    points = []
    current = None
    for cycle, bit in enumerate(bits):
        opens = marks(gate, timing, cycle).opens
        precharge = max(
            t for t in (timing.cycle_start(cycle - 1) + rise, timing.cycle_start(cycle) + rise) if t < opens
        )
        if precharge - SOURCE_RAMP < 0:
            if cycle:
                raise ValueError("only the first bit may be set before the run starts")
            current = level[bit]
            points.append((0.0, current))
            continue
        if current is None:
            current = highest_0
            points.append((0.0, current))
        if current != lowest_1:
            points += [(precharge, current), (precharge + SOURCE_RAMP, lowest_1)]
            current = lowest_1
        if bit == 0:
            drop = precharge + fall - rise
            points += [(drop, lowest_1), (drop + SOURCE_RAMP, highest_0)]
            current = highest_0
    return points


def instance(name, gate, inputs, y, phases):
    pins = [*inputs, *(phases[p] for p in (gate.top, gate.control)), y, "vdd", "0"]
    return f"X{name} {' '.join(pins)} {gate.cell}"


def limit_source(name, node, end, begin=None):
    level = f"v({node})"
    if begin is not None:
        level = f"max({level}, ({begin + LIMIT_GUARD:.6e} - time) * {LIMIT_SLOPE:.1e})"
    return f"B{name} {name} 0 v=min({level}, ({end:.6e} - time) * {LIMIT_SLOPE:.1e})"


def deck_head(title, corner, subckts, highest_0):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {corner.temp:g}",
        *subckts,
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vhighest_0 highest_0 0 {highest_0:g}",
    ]


# Cycle deck
#
# Every copy of the gate has its own receiver. A copy that holds a 1 is
# discharged in cycle 0 first, so that its measured precharge starts from a
# 0, the worse case. A copy that evaluates holds a 1 in cycle 0, so that its
# evaluate starts from the higher precharge.

HIGH_STATES = {"t1": {"high": ((1, 0),)}, "t3": {"high": ((1, 0),)}, "t2": {"high": ((1, 0),) * 3}}
HIGH_STATES["t2"]["share"] = ((1, 1), (1, 1), (1, 0))
SHARE_STATE = "110"


@dataclass
class CycleDeck:
    deck: Deck
    point: Point
    corner: CornerPoint
    marks: Marks
    window_end: float


def cycle_deck(point, corner, wiring, highest_0, lowest_1):
    gate, receiver = point.gate, point.receiver
    timing = corner.timing
    at = marks(gate, timing, MEASURED_CYCLE)
    window_end = at.opens + EVALUATE_WINDOW
    stop = max(at.next_precharge, window_end) + 0.5e-9
    cycles = range(math.ceil((stop - timing.start) / timing.period) + 1)
    vdd = corner.vdd
    edge = timing.edge

    body = deck_head(
        f"sizing {point.name} at {corner.name}",
        corner,
        [subckt_text(gate, point.sizes, wiring[gate.kind]), subckt_text(receiver, point.receiver_sizes, wiring[receiver.kind])],
        highest_0,
    )
    shared = {phase: phase.lower() for phase in PHASES}
    body += [waveform(phase, shared[phase], pulse_points(windows(timing, phase, cycles), vdd)) for phase in PHASES]

    def copy(label, bits, phases):
        nodes = []
        for name, sequence in zip(gate.inputs, bits):
            node = f"{name.lower()}_{label}"
            body.append(waveform(node, node, input_points(gate, timing, sequence, highest_0, lowest_1)))
            nodes.append(node)
        body.append(instance(label, gate, nodes, f"y_{label}", phases))
        body.append(instance(f"{label}_receiver", receiver, [f"y_{label}"], f"yr_{label}", phases))

    for label, bits in HIGH_STATES[gate.kind].items():
        copy(label, bits, shared)
    copy("low", ((0, 1),) * len(gate.inputs), shared)

    # The evaluate copy keeps its control phase on for a whole window in the
    # measured cycle, so that an evaluate longer than its slot is still timed
    own = dict(shared, **{gate.top: "top_evaluate", gate.control: "control_evaluate"})
    measured = range(MEASURED_CYCLE + 1)
    top_windows = windows(timing, gate.top, measured)
    control_windows = windows(timing, gate.control, measured)
    control_windows[-1] = (control_windows[-1][0], window_end)
    body.append(waveform("top_evaluate", "top_evaluate", pulse_points(top_windows, vdd)))
    body.append(waveform("control_evaluate", "control_evaluate", pulse_points(control_windows, vdd)))
    copy("evaluate", ((0, 1),) * len(gate.inputs), own)
    body.append(limit_source("limit_evaluate", "y_evaluate", window_end))

    # capacitance of Y, driver holding and receiver evaluating
    ramp = [(0.0, highest_0), (CAP_RAMP[0], highest_0), (CAP_RAMP[1], lowest_1)]
    held = {phase: "0" for phase in PHASES}
    evaluating = dict(held, **{receiver.control: "vdd"})
    body += [
        waveform("ramp", "ramp", ramp),
        "Vdriver ydriver ramp 0",
        instance("driver", gate, ["highest_0"] * len(gate.inputs), "ydriver", held),
        "Vreceiver yreceiver ramp 0",
        instance("receiver", receiver, ["yreceiver"], "yreceived", evaluating),
    ]

    held_from, held_to = at.control_fall + edge / 2, at.reader_end
    measures = [
        f"meas tran precharged_high find v(y_high) at={at.precharge_end + edge / 2:.6e}",
        f"meas tran before_precharge_fall find v(y_high) at={at.precharge_end - edge / 2:.6e}",
        f"meas tran before_control_fall find v(y_high) at={at.control_fall - edge / 2:.6e}",
        f"meas tran after_control_fall find v(y_high) at={at.control_fall + edge / 2:.6e}",
        f"meas tran held_high min v(y_high) from={held_from:.6e} to={held_to:.6e}",
        f"meas tran held_low_all max v(y_low) from={at.control_fall - edge / 2:.6e} to={at.next_precharge - edge / 2:.6e}",
        f"meas tran evaluate_start find v(y_evaluate) at={at.opens + edge / 2:.6e}",
        f"meas tran evaluate trig at={at.opens:.6e} targ v(limit_evaluate) val={highest_0:.6g} fall=1 td={at.opens:.6e}",
        f"meas tran qdriver integ i(vdriver) from={CAP_RAMP[0] - 0.5e-9:.6e} to={CAP_RAMP[1] + 0.5e-9:.6e}",
        f"meas tran qreceiver integ i(vreceiver) from={CAP_RAMP[0] - 0.5e-9:.6e} to={CAP_RAMP[1] + 0.5e-9:.6e}",
    ]
    figures = [
        "precharged_high",
        "before_precharge_fall",
        "before_control_fall",
        "after_control_fall",
        "held_high",
        "held_low_all",
        "evaluate_start",
        "evaluate",
        "qdriver",
        "qreceiver",
    ]
    for index, (begin, end) in enumerate(held_low_windows(at, edge)):
        measures.append(f"meas tran held_low_{index} max v(y_low) from={begin:.6e} to={end:.6e}")
        figures.append(f"held_low_{index}")
    if "share" in HIGH_STATES[gate.kind]:
        measures.append(f"meas tran held_high_share min v(y_share) from={held_from:.6e} to={held_to:.6e}")
        figures.append("held_high_share")

    lines = [*body, ".control", f"tran {STEP:.3e} {stop:.6e}", *measures, ".endc", ".end", ""]
    deck = Deck(f"{point.name}_{corner.name}", "\n".join(lines), tuple(figures))
    return CycleDeck(deck, point, corner, at, window_end)


# Hold deck
#
# The gate is precharged once and its control phase then stays high, with
# its inputs held in each state. A second copy in each state has its
# control phase fall at the hold row, and the step that this edge couples
# onto Y, read STEP_READ after the edge against the first copy, is added to
# the lowest 1 to give the threshold of the hold.

HOLD_STATES = {"t1": ("0",), "t3": ("0",), "t2": ("000", "011", "101", "110")}


@dataclass
class HoldDeck:
    deck: Deck
    point: Point
    states: tuple
    precharge_end: float
    window_end: float


def hold_deck(point, wiring, highest_0, lowest_1, corner=HOT):
    gate, receiver = point.gate, point.receiver
    timing = corner.timing
    vdd = corner.vdd
    edge = timing.edge
    first = range(1)
    top_window = windows(timing, gate.top, first)[0]
    control_rise = windows(timing, gate.control, first)[0][0]
    precharge_end = top_window[1]
    step_at = precharge_end + HOLD_ROW
    window_end = precharge_end + HOLD_LIMIT
    stop = window_end + 1e-9
    level = {"0": highest_0, "1": lowest_1}

    body = deck_head(
        f"sizing hold {point.name} at {corner.name}",
        corner,
        [subckt_text(gate, point.sizes, wiring[gate.kind]), subckt_text(receiver, point.receiver_sizes, wiring[receiver.kind])],
        highest_0,
    )
    body += [
        waveform("top", "top", pulse_points([top_window], vdd)),
        waveform("control_held", "control_held", pulse_points([(control_rise, stop + 1e-9)], vdd)),
        waveform("control_step", "control_step", pulse_points([(control_rise, step_at)], vdd)),
    ]
    measures = []
    figures = []
    read = step_at + edge / 2 + STEP_READ
    # A type 2 gate's control phase rises after its precharge has ended
    settled = max(precharge_end, control_rise) + edge / 2
    for state in HOLD_STATES[gate.kind]:
        nodes = []
        for name, bit in zip(gate.inputs, state):
            node = f"{name.lower()}_{state}"
            body.append(f"V{node} {node} 0 {level[bit]:g}")
            nodes.append(node)
        for copy in ("held", "step"):
            phases = {phase: "0" for phase in PHASES}
            phases.update({gate.top: "top", gate.control: f"control_{copy}"})
            label = f"{copy}_{state}"
            body.append(instance(label, gate, nodes, f"y_{label}", phases))
            body.append(instance(f"{label}_receiver", receiver, [f"y_{label}"], f"yr_{label}", phases))
        body.append(limit_source(f"limit_{state}", f"y_held_{state}", window_end, begin=settled))
        measures += [
            f"meas tran start_{state} find v(y_held_{state}) at={settled:.6e}",
            f"meas tran held_{state} find v(y_held_{state}) at={read:.6e}",
            f"meas tran stepped_{state} find v(y_step_{state}) at={read:.6e}",
            f"let step_{state} = held_{state} - stepped_{state}",
            f"let threshold_{state} = {lowest_1:g} + step_{state}",
            f"print step_{state}",
            f"meas tran hold_{state} trig at={precharge_end:.6e} targ v(limit_{state}) val=$&threshold_{state} "
            f"fall=1 td={settled:.6e}",
        ]
        figures += [f"start_{state}", f"step_{state}", f"hold_{state}"]

    lines = [*body, ".control", f"tran {HOLD_STEP:.3e} {stop:.6e}", *measures, ".endc", ".end", ""]
    deck = Deck(f"{point.name}_hold", "\n".join(lines), tuple(figures))
    return HoldDeck(deck, point, HOLD_STATES[gate.kind], precharge_end, window_end)


# Figures

@dataclass
class CornerFigures:
    precharged_high: float
    held_high: float
    held_high_state: str
    held_low: float
    lifted_low: float
    evaluate: float | None
    evaluate_start: float
    total_cap: float
    receiver_cap: float
    precharge_step: float
    control_step: float

    @property
    def ratio(self):
        return self.total_cap / self.receiver_cap


@dataclass
class Hold:
    time: float | None
    state: str
    step: float


@dataclass
class Result:
    point: Point
    width: Width | None = None
    corners: dict = field(default_factory=dict)
    hold: Hold | None = None
    failures: list = field(default_factory=list)


def crossing(time, start, window_end):
    """A measured crossing, or None when it lies at the forced end of its window."""
    if start + time >= window_end - LIMIT_GUARD:
        return None
    return time


def corner_figures(built, figures, highest_0, lowest_1):
    gate = built.point.gate
    held = figures["held_high"]
    state = "0" * len(gate.inputs)
    if "held_high_share" in figures and figures["held_high_share"] < held:
        held, state = figures["held_high_share"], SHARE_STATE
    if figures["evaluate_start"] <= highest_0:
        evaluate = 0.0
    else:
        evaluate = crossing(figures["evaluate"], built.marks.opens, built.window_end)
    swing = lowest_1 - highest_0
    driver = -figures["qdriver"] / swing
    receiver = -figures["qreceiver"] / swing
    if driver <= 0 or receiver <= 0:
        raise SizingError(f"{built.deck.name}: capacitance is not positive (driver {driver}, receiver {receiver})")
    return CornerFigures(
        precharged_high=figures["precharged_high"],
        held_high=held,
        held_high_state=state,
        held_low=max(value for name, value in figures.items() if name.startswith("held_low_") and name != "held_low_all"),
        lifted_low=figures["held_low_all"],
        evaluate=evaluate,
        evaluate_start=figures["evaluate_start"],
        total_cap=driver + receiver,
        receiver_cap=receiver,
        precharge_step=figures["before_precharge_fall"] - figures["precharged_high"],
        control_step=figures["before_control_fall"] - figures["after_control_fall"],
    )


def hold_figures(built, figures, lowest_1):
    worst = None
    for state in built.states:
        step = figures[f"step_{state}"]
        if figures[f"start_{state}"] <= lowest_1 + step:
            time = 0.0
        else:
            time = crossing(figures[f"hold_{state}"], built.precharge_end, built.window_end)
        hold = Hold(time, state, step)
        if worst is None or hold_key(hold) < hold_key(worst):
            worst = hold
    return worst


def hold_key(hold):
    return math.inf if hold.time is None else hold.time


# Judging

def slot(family, corner):
    timing = corner.timing
    if family.slot == "short":
        return timing.short_slot
    return timing.period / 2 - timing.gap - timing.short_slot


def chain_margin(result, highest_0, lowest_1):
    """The least distance of a held level from its stated level over the corner points."""
    if not result.corners or len(result.corners) < len(CORNER_POINTS):
        return None
    return min(
        min(figures.held_high - lowest_1, highest_0 - figures.held_low) for figures in result.corners.values()
    )


def constraint_misses(result, highest_0):
    misses = [f"run failed: {failure}" for failure in result.failures]
    if result.failures or len(result.corners) < len(CORNER_POINTS) or result.hold is None:
        return misses or ["not run"]
    family = result.point.family
    for corner in CORNER_POINTS:
        figures = result.corners[corner.name]
        limit = slot(family, corner)
        if figures.evaluate is None or figures.evaluate > limit:
            shown = "beyond its window" if figures.evaluate is None else f"{figures.evaluate * 1e9:.2f} ns"
            misses.append(f"evaluate at {corner.name} {shown}, slot {limit * 1e9:.2f} ns")
        if figures.held_low > highest_0 - MARGIN:
            misses.append(f"held low at {corner.name} {figures.held_low:.3f} V")
    if result.hold.time is not None and result.hold.time < HOLD_ROW:
        misses.append(f"hold {result.hold.time * 1e9:.0f} ns")
    if result.width is not None and not result.width.drawn:
        misses.append("not drawn by the placer")
    return misses


def misses(result, highest_0, lowest_1):
    found = constraint_misses(result, highest_0)
    for corner in CORNER_POINTS:
        figures = result.corners.get(corner.name)
        if figures is not None and figures.held_high < lowest_1 + MARGIN:
            found.append(f"held high at {corner.name} {figures.held_high:.3f} V")
    return found


def best(results, highest_0, lowest_1):
    """The largest chain margin among the points that hold, evaluate in their slot and are drawn."""
    eligible = [result for result in results if not constraint_misses(result, highest_0)]
    if not eligible:
        return None

    def key(result):
        cold = result.corners[COLD.name]
        return (
            -chain_margin(result, highest_0, lowest_1),
            result.width.sites if result.width else math.inf,
            cold.evaluate,
            result.point.sizes.label,
        )

    return min(eligible, key=key)


def front(results, highest_0, lowest_1):
    """Points that no other point beats in margin, hold, cold evaluate and width at once."""
    scored = []
    for result in results:
        margin = chain_margin(result, highest_0, lowest_1)
        cold = result.corners.get(COLD.name)
        if margin is None or result.hold is None or cold is None or cold.evaluate is None or result.width is None:
            continue
        if not result.width.drawn:
            continue
        scores = (-margin, -hold_key(result.hold), cold.evaluate, result.width.sites)
        scored.append((scores, result))
    kept = []
    for scores, result in scored:
        dominated = any(
            all(o <= s for o, s in zip(other, scores)) and other != scores for other, _ in scored
        )
        if not dominated:
            kept.append(result)
    return sorted(kept, key=lambda result: -chain_margin(result, highest_0, lowest_1))


# Hand check of the evaluate time
#
# The evaluate of each present gate at ss -40 C is estimated as
# t = C * integral of dV / I(V) from the highest 0 to Y at the opening edge.
# I(V) comes from a DC sweep of the stack with the control device on and the
# inputs at the lowest 1. C is the charge that a ramp over the same swing
# puts on Y with the control device on, the inputs at the highest 0 and the
# receiver holding, over that swing.

# The ramp's C averages over a swing that starts high, which put the NAND3
# estimate at the earlier sizes 11 % long, so 15 % passes that known bias and
# is the limit that the inverter's simulation test holds.
EVALUATE_TOLERANCE = 0.15


def opening_failure(start, highest_0):
    if start is None or not math.isfinite(start):
        return f"Y at the opening edge is not a number ({start})"
    if start <= highest_0:
        return (
            f"Y at the opening edge, {start:.3f} V, is not above the highest 0 of {highest_0:g} V, "
            "so there is no swing to integrate"
        )
    return None


def stack_deck(point, corner, wiring, highest_0, lowest_1, start):
    failure = opening_failure(start, highest_0)
    if failure:
        raise SizingError(f"stack of {point.name} at {corner.name}: {failure}")
    gate, receiver = point.gate, point.receiver
    conducting = {phase: "0" for phase in PHASES}
    conducting[gate.control] = "vdd"
    holding = {phase: "0" for phase in PHASES}
    subckts = [
        subckt_text(gate, point.sizes, wiring[gate.kind]),
        subckt_text(receiver, point.receiver_sizes, wiring[receiver.kind]),
    ]
    body = deck_head(f"stack of {point.name} at {corner.name}", corner, subckts, highest_0)
    ramp = [(0.0, highest_0), (CAP_RAMP[0], highest_0), (CAP_RAMP[1], start)]
    body += [
        f"Vinput input 0 {lowest_1:g}",
        f"Vy y 0 {start:g}",
        instance("stack", gate, ["input"] * len(gate.inputs), "y", conducting),
        waveform("ramp", "ramp", ramp),
        "Vcharge ycharge ramp 0",
        instance("charge", gate, ["highest_0"] * len(gate.inputs), "ycharge", conducting),
        instance("charge_receiver", receiver, ["ycharge"], "yreceived", holding),
    ]
    measures = [
        f"dc vy {highest_0:g} {start + 0.01:.4f} 0.002",
        "let current = -i(vy)",
        "let inverse = 1 / current",
        f"meas dc seconds_per_farad integ inverse from={highest_0:g} to={start:.6g}",
        f"meas dc middle_current find current at={(highest_0 + start) / 2:.6g}",
        f"tran {STEP:.3e} {CAP_RAMP[1] + 1e-9:.6e}",
        f"meas tran charge integ i(vcharge) from={CAP_RAMP[0] - 0.5e-9:.6e} to={CAP_RAMP[1] + 0.5e-9:.6e}",
    ]
    lines = [*body, ".control", *measures, ".endc", ".end", ""]
    figures = ("seconds_per_farad", "middle_current", "charge")
    return Deck(f"{point.name}_{corner.name}_stack", "\n".join(lines), figures)


@dataclass
class HandCheck:
    point: Point
    corner: CornerPoint
    start: float | None
    capacitance: float | None
    middle_current: float | None
    estimate: float | None
    simulated: float | None
    failure: str | None = None

    @property
    def result(self):
        return self.failure or "pass"

    @property
    def message(self):
        return f"hand check of {self.point.name} at {self.corner.name}: {self.failure}"


def scaled(value, scale, digits):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def positive(value):
    return value is not None and math.isfinite(value) and value > 0


def judge_hand_check(point, corner, highest_0, start, simulated, charge, seconds_per_farad, middle_current):
    failure = opening_failure(start, highest_0)
    if failure:
        return HandCheck(point, corner, start, None, middle_current, None, simulated, failure)

    capacitance = -charge / (start - highest_0)
    estimate = capacitance * seconds_per_farad
    reasons = []
    if not positive(capacitance):
        reasons.append(f"C of {capacitance * 1e15:.3g} fF is not a positive number")
    if not positive(seconds_per_farad):
        reasons.append(f"integral of dV / I(V) of {seconds_per_farad:.3g} s/F is not a positive number")
    if not positive(middle_current):
        reasons.append(f"current at mid-swing of {middle_current * 1e6:.3g} uA is not a positive number")
    if simulated is None:
        reasons.append("the sweep has no evaluate to compare with, as Y did not reach the highest 0 in its window")
    elif not positive(simulated):
        reasons.append(f"simulated evaluate of {simulated * 1e9:.3g} ns is not a positive number")
    if not reasons:
        error = estimate / simulated - 1
        if abs(error) > EVALUATE_TOLERANCE:
            reasons.append(
                f"estimate {estimate * 1e9:.2f} ns is {error * 100:+.1f} % off the simulated {simulated * 1e9:.2f} ns, "
                f"beyond {EVALUATE_TOLERANCE * 100:.0f} %"
            )
    return HandCheck(point, corner, start, capacitance, middle_current, estimate, simulated, "; ".join(reasons) or None)


# Run

@dataclass
class Run:
    highest_0: float
    lowest_1: float
    wiring: dict
    results: list = field(default_factory=list)
    symmetry: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def select_points(families, grid):
    points = []
    for name in families:
        family = FAMILIES[name]
        points += grid_points(family) if grid == "full" else present_points(family)
    return points


def run_sweep(points, extracted, workdir, workers, highest_0, lowest_1, cells=Path("cells"), symmetry=True):
    wiring = read_all_wiring(extracted)
    run = Run(highest_0, lowest_1, wiring)

    widths = {}
    results = {point.name: Result(point) for point in points}
    extra = []
    if symmetry and any(point.family.name == "inverter" for point in points):
        extra = [Point(SYMMETRY, INVERTER_PRESENT), Point(FAMILIES["inverter"], INVERTER_PRESENT)]
        for point in extra:
            results.setdefault(point.name, Result(point))

    for result in results.values():
        point = result.point
        key = (point.gate.cell, point.sizes.devices)
        if key not in widths:
            widths[key] = placed_width(point.gate, point.sizes, cells)
        result.width = widths[key]

    cycle_decks = [
        cycle_deck(result.point, corner, wiring, highest_0, lowest_1)
        for result in results.values()
        for corner in CORNER_POINTS
    ]
    hold_decks = [hold_deck(result.point, wiring, highest_0, lowest_1) for result in results.values()]
    built = {item.deck.name: item for item in [*cycle_decks, *hold_decks]}
    decks = [item.deck for item in [*hold_decks, *cycle_decks]]

    for outcome in run_decks(decks, workdir, workers):
        item = built[outcome.name]
        result = results[item.point.name]
        if not outcome.ok:
            result.failures.append(outcome.error)
            run.failures.append(outcome.error)
            continue
        try:
            if isinstance(item, HoldDeck):
                result.hold = hold_figures(item, outcome.figures, lowest_1)
            else:
                result.corners[item.corner.name] = corner_figures(item, outcome.figures, highest_0, lowest_1)
        except SizingError as problem:
            result.failures.append(str(problem))
            run.failures.append(str(problem))

    symmetric_names = {point.name for point in extra if point.family is SYMMETRY}
    run.results = [result for name, result in results.items() if name not in symmetric_names and result.point in points]
    run.symmetry = [results[point.name] for point in extra]
    present = [result for result in run.results if result.point.is_present]
    run.checks = hand_checks(run, present, workdir, workers)
    return run


def hand_checks(run, results, workdir, workers):
    decks = {}
    checks = {}

    # Stack decks of the gates that open above the highest 0
    for result in results:
        point = result.point
        figures = result.corners.get(COLD.name)
        if figures is None:
            checks[point.name] = HandCheck(
                point, COLD, None, None, None, None, None, f"no {COLD.name} run of the sweep to compare with"
            )
            continue
        failure = opening_failure(figures.evaluate_start, run.highest_0)
        if failure:
            checks[point.name] = HandCheck(point, COLD, figures.evaluate_start, None, None, None, figures.evaluate, failure)
            continue
        deck = stack_deck(point, COLD, run.wiring, run.highest_0, run.lowest_1, figures.evaluate_start)
        decks[deck.name] = (deck, point, figures)

    for outcome in run_decks([deck for deck, _, _ in decks.values()], workdir, workers):
        _, point, figures = decks[outcome.name]
        if not outcome.ok:
            checks[point.name] = HandCheck(
                point, COLD, figures.evaluate_start, None, None, None, figures.evaluate, outcome.error
            )
            continue
        checks[point.name] = judge_hand_check(
            point,
            COLD,
            run.highest_0,
            figures.evaluate_start,
            figures.evaluate,
            outcome.figures["charge"],
            outcome.figures["seconds_per_farad"],
            outcome.figures["middle_current"],
        )

    ordered = [checks[result.point.name] for result in results]
    run.failures += [check.message for check in ordered if check.failure]
    return ordered


# Results file

def volts(value):
    return "failed" if value is None else f"{value:.3f}"


def millivolts(value):
    return "failed" if value is None else f"{value * 1e3:.0f}"


def nanoseconds(value, limit=None):
    if value is None:
        return f"> {limit * 1e9:.0f}" if limit else "failed"
    return f"{value * 1e9:.2f}"


def sizes_cells(sizes):
    return (
        f"{sizes.precharge.width:g}/{sizes.precharge.length:g} | {sizes.control.width:g}/{sizes.control.length:g} "
        f"| {sizes.logic.width:g}/{sizes.logic.length:g} | {sizes.node_cap:g}"
    )


def width_cell(width):
    if width is None:
        return "failed"
    return f"{width.sites}" if width.drawn else f"({width.sites}) refused"


def hold_cell(hold):
    if hold is None:
        return "failed"
    return nanoseconds(hold.time, HOLD_LIMIT)


def point_row(result, run):
    h0, l1 = run.highest_0, run.lowest_1
    cold = result.corners.get(COLD.name)
    if cold is None:
        figures = ["failed"] * 6
    else:
        figures = [
            volts(cold.precharged_high),
            volts(cold.held_high),
            millivolts(cold.held_high - l1),
            millivolts(h0 - cold.held_low),
            nanoseconds(cold.evaluate, EVALUATE_WINDOW),
            f"{cold.ratio:.2f}",
        ]
    cells = [
        sizes_cells(result.point.sizes),
        *figures[:4],
        millivolts(chain_margin(result, h0, l1)),
        figures[4],
        hold_cell(result.hold),
        figures[5],
        width_cell(result.width),
    ]
    return "| " + " | ".join(cells) + " |"


POINT_HEAD = (
    "| precharge W/L (um) | control W/L (um) | logic W/L (um) | node (fF) | precharged high ss -40 C (V) "
    "| held high ss -40 C (V) | held high - lowest 1 (mV) | highest 0 - held low (mV) | chain margin (mV) "
    "| evaluate ss -40 C (ns) | hold ss 125 C (ns) | capacitance ratio ss -40 C | width (sites) |"
)
POINT_RULE = "|---|---|---|---|---|---|---|---|---|---|---|---|---|"


def corner_table(result, run):
    family = result.point.family
    lines = [
        "| corner | precharged high (V) | held high (V) | held-high state | highest held low (V) "
        "| low in the reader's precharge (V) | evaluate (ns) | slot (ns) | Y (fF) | receiver gate (fF) | ratio "
        "| step as the top phase falls (mV) | step as the control phase falls (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNER_POINTS:
        figures = result.corners.get(corner.name)
        if figures is None:
            lines.append(f"| {corner.name} | failed ||||||||||||")
            continue
        lines.append(
            f"| {corner.name} | {volts(figures.precharged_high)} | {volts(figures.held_high)} "
            f"| {figures.held_high_state} | {volts(figures.held_low)} | {volts(figures.lifted_low)} "
            f"| {nanoseconds(figures.evaluate, EVALUATE_WINDOW)} | {slot(family, corner) * 1e9:.2f} "
            f"| {figures.total_cap * 1e15:.2f} | {figures.receiver_cap * 1e15:.2f} | {figures.ratio:.2f} "
            f"| {millivolts(figures.precharge_step)} | {millivolts(figures.control_step)} |"
        )
    return lines


def results_text(run, command, extracted):
    h0, l1 = run.highest_0, run.lowest_1
    lines = [
        "# Sizing sweep results",
        "",
        f"Made by `{command}`, run on the schematic with the wiring capacitance of `{extracted}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| highest 0, lowest 1 | {h0:g} V, {l1:g} V |",
        f"| chain margin asked | {MARGIN * 1e3:.0f} mV |",
        f"| hold row, hold window | {HOLD_ROW * 1e9:.0f} ns, {HOLD_LIMIT * 1e9:.0f} ns |",
        f"| evaluate window | {EVALUATE_WINDOW * 1e9:.0f} ns |",
        f"| corner points | {', '.join(f'{c.name} ({c.vdd:g} V, {c.mhz:g} MHz)' for c in CORNER_POINTS)} |",
        "",
        "## Wiring on Y",
        "",
        "| cell | total (fF) | shares (fF) |",
        "|---|---|---|",
    ]
    for wiring in run.wiring.values():
        shares = ", ".join(f"{net} {value * 1e15:.3f}" for net, value in sorted(wiring.coupling.items()))
        lines.append(f"| {wiring.cell} | {wiring.total * 1e15:.3f} | {shares} |")

    for name in FAMILIES:
        results = [result for result in run.results if result.point.family.name == name]
        if not results:
            continue
        chosen = best(results, h0, l1)
        present = next((result for result in results if result.point.is_present), None)
        lines += ["", f"## {name}", ""]
        if chosen is None:
            lines.append("No point holds, evaluates within its slot and is drawn by the placer.")
            nearest = [
                result
                for result in results
                if result.width and result.width.drawn and result.hold and hold_key(result.hold) >= HOLD_ROW
                and COLD.name in result.corners and result.corners[COLD.name].evaluate is not None
            ]
            nearest.sort(key=lambda result: result.corners[COLD.name].evaluate)
            lines += ["", "### drawn points that hold, shortest evaluate first", "", POINT_HEAD, POINT_RULE]
            lines += [point_row(result, run) for result in nearest[:10]]
        else:
            verdict = "meets" if not misses(chosen, h0, l1) else "misses"
            lines.append(
                f"Best point: {chosen.point.sizes.label}, chain margin "
                f"{chain_margin(chosen, h0, l1) * 1e3:.0f} mV, which {verdict} the {MARGIN * 1e3:.0f} mV asked."
            )
        for label, result in (("best point", chosen), ("present sizes", present)):
            if result is None:
                continue
            lines += ["", f"### {label}, {result.point.sizes.label}", "", *corner_table(result, run), ""]
            hold = result.hold
            if hold is not None:
                lines.append(
                    f"Hold at ss 125 C: {hold_cell(hold)} ns in state {hold.state}, step {hold.step * 1e3:.1f} mV."
                )
            lines.append(f"Misses: {'; '.join(misses(result, h0, l1)) or 'none'}.")
        lines += ["", "### front", "", POINT_HEAD, POINT_RULE]
        lines += [point_row(result, run) for result in front(results, h0, l1)]
        lines += ["", "### every point", "", POINT_HEAD + " misses |", POINT_RULE + "---|"]
        for result in results:
            lines.append(point_row(result, run) + f" {'; '.join(misses(result, h0, l1)) or 'none'} |")

    if run.symmetry:
        lines += [
            "",
            "## Type 3 against type 1",
            "",
            "The present inverter as a type 3 gate driving a type 1 gate, and as a type 1 gate driving a type 3 gate.",
            "",
            "| gate | corner | precharged high (V) | held high (V) | highest held low (V) | evaluate (ns) |",
            "|---|---|---|---|---|---|",
        ]
        for result in run.symmetry:
            for corner in CORNER_POINTS:
                figures = result.corners.get(corner.name)
                if figures is None:
                    continue
                lines.append(
                    f"| {result.point.gate.cell} | {corner.name} | {volts(figures.precharged_high)} "
                    f"| {volts(figures.held_high)} | {volts(figures.held_low)} "
                    f"| {nanoseconds(figures.evaluate, EVALUATE_WINDOW)} |"
                )

    if run.checks:
        lines += [
            "",
            "## Hand check of the evaluate time",
            "",
            "t = C x integral of dV / I(V) from the highest 0 to Y at the opening edge. I(V) is a DC sweep of the "
            "stack with the control device on and the inputs at the lowest 1, and C the charge of a ramp over the "
            "same swing with the control device on, the inputs at the highest 0 and the receiver holding.",
            "",
            f"The estimate must lie within {EVALUATE_TOLERANCE * 100:.0f} % of the simulated evaluate.",
            "",
            "| point | corner | Y at opening (V) | C (fF) | I at mid-swing (uA) | estimate (ns) | simulated (ns) | result |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for check in run.checks:
            # Without a start there was no sweep run to give a simulated evaluate
            simulated = "-" if check.start is None else nanoseconds(check.simulated, EVALUATE_WINDOW)
            lines.append(
                f"| {check.point.sizes.label} | {check.corner.name} | {scaled(check.start, 1, 3)} "
                f"| {scaled(check.capacitance, 1e15, 2)} | {scaled(check.middle_current, 1e6, 3)} "
                f"| {scaled(check.estimate, 1e9, 2)} | {simulated} | {check.result} |"
            )

    if run.failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {failure}" for failure in run.failures]
    lines.append("")
    return "\n".join(lines)


def write_table(run, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        head = ["family", "point", "sites", "drawn", "hold_ns", "hold_state", "hold_step_mv"]
        for corner in CORNER_POINTS:
            head += [
                f"{corner.name}_{name}"
                for name in ("precharged_high", "held_high", "held_state", "held_low", "lifted_low", "evaluate_ns",
                             "evaluate_start", "total_ff", "receiver_ff", "precharge_step", "control_step")
            ]
        writer.writerow(head)
        for result in [*run.results, *(result for result in run.symmetry if result.point.family is SYMMETRY)]:
            hold = result.hold
            row = [
                result.point.family.name,
                result.point.sizes.label,
                result.width.sites if result.width else "",
                result.width.drawn if result.width else "",
                "" if hold is None or hold.time is None else f"{hold.time * 1e9:.2f}",
                "" if hold is None else hold.state,
                "" if hold is None else f"{hold.step * 1e3:.2f}",
            ]
            for corner in CORNER_POINTS:
                figures = result.corners.get(corner.name)
                if figures is None:
                    row += [""] * 11
                    continue
                row += [
                    f"{figures.precharged_high:.4f}",
                    f"{figures.held_high:.4f}",
                    figures.held_high_state,
                    f"{figures.held_low:.4f}",
                    f"{figures.lifted_low:.4f}",
                    "" if figures.evaluate is None else f"{figures.evaluate * 1e9:.3f}",
                    f"{figures.evaluate_start:.4f}",
                    f"{figures.total_cap * 1e15:.3f}",
                    f"{figures.receiver_cap * 1e15:.3f}",
                    f"{figures.precharge_step:.4f}",
                    f"{figures.control_step:.4f}",
                ]
            writer.writerow(row)


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m flank_quad.sizing", description="Sizing sweep of the four-phase gate templates"
    )
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                        help="folder of the extracted netlists that give the wiring on Y")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/sizing.md"), help="results file (Markdown)")
    parser.add_argument("--work", type=Path, default=Path("build/sizing/runs"), help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--family", action="append", choices=sorted(FAMILIES), help="gate template, all by default")
    parser.add_argument("--grid", choices=("full", "present"), default="full",
                        help="the fixed grid, or the present sizes at each node capacitance")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration that states the swing")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cells and their slot maps")
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parse_arguments(arguments)
    try:
        highest_0, lowest_1 = stated_swing(options.config)
    except LevelError as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2
    families = options.family or list(FAMILIES)
    points = select_points(families, options.grid)
    try:
        run = run_sweep(points, options.extracted, options.work, options.workers, highest_0, lowest_1, options.cells)
    except (SizingError, SlotMapError, NetlistError) as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2

    command = " ".join(["python -m flank_quad.sizing", *arguments])
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(results_text(run, command, options.extracted))
    write_table(run, options.out.with_suffix(".csv"))
    print(f"sizing: results written to {options.out}")
    for failure in run.failures:
        print(f"sizing: failed: {failure}", file=sys.stderr)
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
