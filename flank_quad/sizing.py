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
from flank_quad.ngspice import DEFAULT_WORKERS, Deck, Outcome, SimulationError, check_output, parse_figures, run_decks
from flank_quad.placer import PlacementError, Placer, chain_from_slots
from flank_quad.slots import SlotMap, SlotMapError, read_slots
from flank_quad.swing import CAP_RAMP, SOURCE_RAMP, STEP, Timing, pulse_points, temp_label, waveform

PHASES = ("P1", "P2", "P3", "P4")
DEVICE = "sg13_lv_nmos"

MARGIN = 0.05
HOLD_ROW = 200e-9
HOLD_LIMIT = 400e-9
HOLD_STEP = 20e-12
EVALUATE_WINDOW = 30e-9
MEASURED_CYCLE = 1
STEP_READ = 0.5e-9
KICK_READ = 10e-12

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
    CornerPoint("tt", "mos_tt", 1.2, -40, 100),
    CornerPoint("tt", "mos_tt", 1.2, 25, 100),
    CornerPoint("tt", "mos_tt", 1.2, 125, 100),
)
COLD = CORNER_POINTS[0]
HOT = CORNER_POINTS[2]
HOLD_POINTS = (CORNER_POINTS[5], CORNER_POINTS[2])

# Gaps at the phase pins of the extracted fq_cs_x1 with 40 fF per phase, the
# larger of -40 C and 125 C per process (README, table of the phase cells)
GAPS = {"tt": {"gap23": 225e-12, "gap41": 221e-12}, "ss": {"gap23": 369e-12, "gap41": 362e-12}}


# Gate types
#
# A template is its strips of logic devices between the control device and
# the far terminal. Static inputs swing from 0 V to VDD; the rest are driven
# at the stated levels. Select inputs take the template's select device.

@dataclass(frozen=True)
class GateType:
    kind: str
    cell: str
    strips: tuple
    top: str
    control: str
    driver: str
    receiver: str
    static: frozenset = frozenset()
    selects: frozenset = frozenset()

    @property
    def inputs(self):
        found = []
        for strip in self.strips:
            found += [name for name in strip if name not in found]
        return tuple(found)

    @property
    def control_at_y(self):
        return self.top in ("P1", "P3")

    @property
    def ports(self):
        return (*self.inputs, self.top, self.control, "Y", "VDD", "VSS")

    @property
    def inner(self):
        if len(self.strips) == 1:
            return tuple(f"n{index}" for index in range(1, len(self.strips[0]) + 1))
        # Strips join at n1 below a control device at Y, or at nb above one at the bottom
        nets = ["n1" if self.control_at_y else "nb"]
        for number, strip in enumerate(self.strips):
            nets += [f"s{number}_{index}" for index in range(1, len(strip))]
        return tuple(nets)

    @property
    def nets(self):
        return set(self.ports) | set(self.inner)


def rotator_strips():
    # Strip k reads X[k] when the select S[2:0] equals k. The selects sit
    # next to the control device, so that a strip that is not selected hides
    # its inner nodes from Y while its data device is on.
    strips = []
    for number in range(8):
        selects = tuple(f"S{bit}" if number >> bit & 1 else f"SN{bit}" for bit in (2, 1, 0))
        strips.append((*selects, f"X{number}"))
    return tuple(strips)


SELECTS = frozenset(f"{name}{bit}" for name in ("S", "SN") for bit in range(3))

GATE_TYPES = {
    "t1": GateType("t1", "fq_inv_t1", (("A",),), "P1", "P2", driver="t3", receiver="t3"),
    "t3": GateType("t3", "fq_inv_t3", (("A",),), "P3", "P4", driver="t1", receiver="t1"),
    "t2": GateType("t2", "fq_nand3_t2", (("A", "B", "C"),), "P2", "P3", driver="t1", receiver="t3"),
    "t4": GateType("t4", "fq_inv_t4", (("A",),), "P4", "P1", driver="t3", receiver="t1"),
    "t2_load": GateType("t2_load", "fq_inv_t2", (("A",),), "P2", "P3", driver="t1", receiver="t3",
                        static=frozenset({"A"})),
    # LDN and the stored bit both come through the first half, so the
    # template drives them as type 1 outputs
    "aoi22": GateType("aoi22", "fq_aoi22_t3", (("A1", "A2"), ("B1", "B2")), "P3", "P4", driver="t1",
                      receiver="t1", static=frozenset({"A1", "A2"})),
    "rotator": GateType("rotator", "fq_rot8_y", rotator_strips(), "P1", "P2", driver="t3", receiver="t3",
                        static=SELECTS, selects=SELECTS),
}
DRAWN = frozenset({"t1", "t3", "t2"})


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
    select: Device | None = None

    @property
    def label(self):
        label = (
            f"p{self.precharge.width:g}x{self.precharge.length:g}_c{self.control.width:g}x{self.control.length:g}"
            f"_l{self.logic.width:g}x{self.logic.length:g}"
        )
        if self.select is not None:
            label += f"_s{self.select.width:g}x{self.select.length:g}"
        return f"{label}_n{self.node_cap:g}"

    @property
    def devices(self):
        return (self.precharge, self.control, self.logic) if self.select is None else (
            self.precharge, self.control, self.logic, self.select)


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


INVERTER_PRESENT = Sizes(Device(0.4, 0.5), Device(0.3, 0.13), Device(0.5, 0.8), 8.0)
NAND3_PRESENT = Sizes(Device(0.4, 0.3), Device(0.96, 0.13), Device(0.8, 0.3), 12.0)
CONTROL_LENGTH = 0.13

# Every template but the inverter drives the inverter that was drawn when
# the joint sweep was set up, so that the sweep's runs stay comparable.
RECEIVER_SIZES = Sizes(Device(0.8, 0.5), Device(0.3, 0.13), Device(0.5, 0.8), 4.0)

FAMILIES = {
    "inverter": Family(
        "inverter",
        "t1",
        INVERTER_PRESENT,
        {
            "precharge": (Device(0.4, 0.5), Device(0.8, 0.5)),
            "control": (Device(0.3, CONTROL_LENGTH),),
            "logic": (Device(0.3, 0.5), Device(0.5, 0.5), Device(0.3, 0.8), Device(0.5, 0.8)),
            "node_cap": (4.0, 6.0, 8.0),
        },
        receiver_present=False,
        slot="long",
    ),
    "nand3": Family(
        "nand3",
        "t2",
        NAND3_PRESENT,
        {
            "precharge": (Device(0.4, 0.3), Device(0.8, 0.5)),
            "control": (Device(0.96, CONTROL_LENGTH),),
            "logic": (Device(0.8, 0.3), Device(0.8, 0.5), Device(0.96, 0.5)),
            "node_cap": (0.0, 4.0, 8.0, 12.0),
        },
        receiver_present=True,
        slot="short",
    ),
    # Types 2 and 4 evaluate in a short slot with the control device at the
    # bottom. The LDN inverter of fq_reg4 runs beside it at the same sizes.
    "short_inverter": Family(
        "short_inverter",
        "t4",
        Sizes(Device(0.4, 0.3), Device(0.96, CONTROL_LENGTH), Device(0.8, 0.3)),
        {
            "precharge": (Device(0.4, 0.3), Device(0.8, 0.5)),
            "control": (Device(0.96, CONTROL_LENGTH),),
            "logic": (Device(0.8, 0.3), Device(0.8, 0.5), Device(0.96, 0.5)),
            "node_cap": (0.0, 2.0, 4.0, 8.0),
        },
        receiver_present=True,
        slot="short",
    ),
    "aoi22": Family(
        "aoi22",
        "aoi22",
        Sizes(Device(0.8, 0.5), Device(0.3, CONTROL_LENGTH), Device(0.5, 0.8), 4.0),
        {
            "precharge": (Device(0.8, 0.5),),
            "control": (Device(0.3, CONTROL_LENGTH),),
            "logic": (Device(0.5, 0.5), Device(0.8, 0.5), Device(0.5, 0.8), Device(0.8, 0.8)),
            "node_cap": (4.0, 6.0, 8.0),
        },
        receiver_present=True,
        slot="long",
    ),
    "rotator": Family(
        "rotator",
        "rotator",
        Sizes(Device(0.8, 0.5), Device(0.3, CONTROL_LENGTH), Device(0.5, 0.8), 4.0, Device(0.5, CONTROL_LENGTH)),
        {
            "precharge": (Device(0.8, 0.5),),
            "control": (Device(0.3, CONTROL_LENGTH),),
            "logic": (Device(0.5, 0.5), Device(0.5, 0.8)),
            "select": (Device(0.5, CONTROL_LENGTH), Device(0.8, CONTROL_LENGTH)),
            "node_cap": (4.0, 8.0),
        },
        receiver_present=True,
        slot="long",
    ),
}
SYMMETRY = Family("inverter_t3", "t3", INVERTER_PRESENT, {}, receiver_present=False, slot="long")

# The stated levels are swept with the sizes. The chain margin bounds both
# from the held levels, which every point measures.
LEVEL_GRID = {"highest_0": (0.06, 0.07, 0.08), "lowest_1": (0.45, 0.47, 0.49)}


@dataclass(frozen=True)
class Point:
    family: Family
    sizes: Sizes
    levels: tuple = ()

    @property
    def gate(self):
        return GATE_TYPES[self.family.kind]

    @property
    def receiver(self):
        return GATE_TYPES[self.gate.receiver]

    @property
    def receiver_sizes(self):
        return RECEIVER_SIZES if self.family.receiver_present else self.sizes

    @property
    def name(self):
        name = f"{self.family.name}_{self.sizes.label}"
        if self.levels:
            name += f"_h{self.levels[0]:g}_l{self.levels[1]:g}"
        return name

    @property
    def is_present(self):
        return self.sizes == self.family.present

    def at(self, levels):
        return Point(self.family, self.sizes, tuple(levels))


def grid_points(family):
    grid = family.grid
    points = []
    for precharge, control, logic, select, cap in itertools.product(
        grid["precharge"], grid["control"], grid["logic"], grid.get("select", (None,)), grid["node_cap"]
    ):
        points.append(Point(family, Sizes(precharge, control, logic, cap, select)))
    return points


def present_points(family):
    present = family.present
    return [
        Point(family, Sizes(present.precharge, present.control, present.logic, cap, present.select))
        for cap in family.grid["node_cap"]
    ]


def level_pairs():
    return list(itertools.product(LEVEL_GRID["highest_0"], LEVEL_GRID["lowest_1"]))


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


def donor_of(gate):
    if gate.control_at_y:
        return "t1" if gate.top == "P1" else "t3"
    return "t2"


def translated(wiring, donor, gate):
    """The wiring of a drawn cell moved onto a template that has no layout yet."""
    names = {donor.top: gate.top, donor.control: gate.control}
    coupling = {}
    for net, value in wiring.coupling.items():
        net = names.get(net, net)
        if net not in gate.nets or net in donor.inputs and net not in gate.inputs:
            net = "VSS"
        coupling[net] = coupling.get(net, 0.0) + value
    return Wiring(gate.cell, coupling)


def read_all_wiring(directory):
    wiring = {kind: read_wiring(directory, GATE_TYPES[kind]) for kind in sorted(DRAWN)}
    for kind, gate in GATE_TYPES.items():
        if kind not in wiring:
            donor = donor_of(gate)
            wiring[kind] = translated(wiring[donor], GATE_TYPES[donor], gate)
    return wiring


# Netlists

def strip_lines(gate, sizes, number, upper, lower):
    strip = gate.strips[number]
    single = len(gate.strips) == 1
    if single:
        first = 2 if gate.control_at_y else 1
        inner = [f"n{index}" for index in range(first, first + len(strip) - 1)]
    else:
        inner = [f"s{number}_{index}" for index in range(1, len(strip))]
    nets = [upper, *inner, lower]
    lines = []
    for index, name in enumerate(strip):
        device = sizes.select if name in gate.selects else sizes.logic
        label = name if single else f"{name}_{number}"
        lines.append(f"X{label} {nets[index]} {name} {nets[index + 1]} VSS {DEVICE} {device.text()}")
    return lines


def device_lines(gate, sizes):
    top, control = gate.top, gate.control
    lines = [f"XPRE {top} {top} Y VSS {DEVICE} {sizes.precharge.text()}"]
    strips = range(len(gate.strips))
    if gate.control_at_y:
        lines.append(f"XCTL Y {control} n1 VSS {DEVICE} {sizes.control.text()}")
        for number in strips:
            lines += strip_lines(gate, sizes, number, "n1", top)
        return lines
    bottom = f"n{len(gate.strips[0])}" if len(gate.strips) == 1 else "nb"
    for number in strips:
        lines += strip_lines(gate, sizes, number, "Y", bottom)
    lines.append(f"XCTL {bottom} {control} {top} VSS {DEVICE} {sizes.control.text()}")
    return lines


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
    opens = start + edges[gate.top][1] if gate.control_at_y else start + edges[gate.control][0]
    # A type 4 gate precharges in the cycle before its evaluate
    previous = timing.cycle_start(cycle - 1)
    precharge_end = max(t for t in (previous + edges[gate.top][1], start + edges[gate.top][1]) if t <= opens)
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
# evaluate starts from the higher precharge. A tuple gives a dynamic input's
# bit per cycle and a number a static input's constant bit.

def rotator_case(data_bits, other_bits):
    case = {f"X{number}": other_bits for number in range(1, 8)}
    case["X0"] = data_bits
    case.update({f"S{bit}": 0 for bit in range(3)})
    case.update({f"SN{bit}": 1 for bit in range(3)})
    return case


CASES = {
    "t1": {"high": {"A": (1, 0)}, "low": {"A": (0, 1)}, "evaluate": {"A": (0, 1)}},
    "t3": {"high": {"A": (1, 0)}, "low": {"A": (0, 1)}, "evaluate": {"A": (0, 1)}},
    "t2": {
        "high": {"A": (1, 0), "B": (1, 0), "C": (1, 0)},
        "share": {"A": (1, 1), "B": (1, 1), "C": (1, 0)},
        "low": {"A": (0, 1), "B": (0, 1), "C": (0, 1)},
        "evaluate": {"A": (0, 1), "B": (0, 1), "C": (0, 1)},
    },
    "t4": {"high": {"A": (1, 0)}, "low": {"A": (0, 1)}, "evaluate": {"A": (0, 1)}},
    # LD stays high, so the LDN gate evaluates in every cycle
    "t2_load": {"low": {"A": 1}, "evaluate": {"A": 1}},
    # The held copy ends in state 0110, where both strips leak through one
    # device, and the evaluating strip is the one with two dynamic inputs
    "aoi22": {
        "high": {"A1": 0, "A2": 1, "B1": (1, 1), "B2": (1, 0)},
        "low": {"A1": 0, "A2": 1, "B1": (0, 1), "B2": (0, 1)},
        "evaluate": {"A1": 0, "A2": 1, "B1": (0, 1), "B2": (0, 1)},
    },
    "rotator": {
        "high": rotator_case((1, 0), (1, 1)),
        "low": rotator_case((0, 1), (0, 0)),
        "evaluate": rotator_case((0, 1), (0, 0)),
    },
}
HELD_CASES = ("high", "share")

# The LDN inverter, whose evaluate sets w3 of fq_reg4, runs in the type 4 inverter's deck at its sizes
COMPANIONS = {"short_inverter": ("t2_load",)}


def case_state(gate, case):
    bits = [case[name] if isinstance(case[name], int) else case[name][MEASURED_CYCLE] for name in gate.inputs]
    return "".join(str(bit) for bit in bits)


SHARE_STATE = case_state(GATE_TYPES["t2"], CASES["t2"]["share"])


@dataclass
class CycleDeck:
    deck: Deck
    point: Point
    corner: CornerPoint
    marks: Marks
    window_end: float
    companions: tuple = ()


def rising_limit_source(name, node, end):
    return f"B{name} {name} 0 v=max(v({node}), (time - {end:.6e}) * {LIMIT_SLOPE:.1e})"


def evaluate_windows(timing, phase, opens, window_end, extend):
    found = [window for window in windows(timing, phase, range(MEASURED_CYCLE + 2)) if window[0] <= opens + 1e-15]
    if extend:
        found[-1] = (found[-1][0], window_end)
    return found


def cycle_deck(point, corner, wiring, highest_0, lowest_1):
    gate, receiver = point.gate, point.receiver
    timing = corner.timing
    vdd = corner.vdd
    edge = timing.edge
    at = marks(gate, timing, MEASURED_CYCLE)
    companions = COMPANIONS.get(point.family.name, ())
    opening = {kind: marks(GATE_TYPES[kind], timing, MEASURED_CYCLE).opens for kind in (gate.kind, *companions)}
    window_end = max(opening.values()) + EVALUATE_WINDOW
    stop = max(at.next_precharge, window_end) + 0.5e-9
    cycles = range(math.ceil((stop - timing.start) / timing.period) + 1)

    templates = {gate.cell: subckt_text(gate, point.sizes, wiring[gate.kind])}
    templates.setdefault(receiver.cell, subckt_text(receiver, point.receiver_sizes, wiring[receiver.kind]))
    for kind in companions:
        companion = GATE_TYPES[kind]
        reader = GATE_TYPES[companion.receiver]
        templates.setdefault(companion.cell, subckt_text(companion, point.sizes, wiring[kind]))
        templates.setdefault(reader.cell, subckt_text(reader, point.receiver_sizes, wiring[reader.kind]))
    body = deck_head(f"sizing {point.name} at {corner.name}", corner, list(templates.values()), highest_0)
    shared = {phase: phase.lower() for phase in PHASES}
    body += [waveform(phase, shared[phase], pulse_points(windows(timing, phase, cycles), vdd)) for phase in PHASES]

    def copy(label, kind, case, phases):
        copied = GATE_TYPES[kind]
        nodes = []
        for name in copied.inputs:
            node = f"{name.lower()}_{label}"
            value = case[name]
            if isinstance(value, int):
                body.append(f"V{node} {node} 0 {vdd if value else 0:g}")
            else:
                body.append(waveform(node, node, input_points(copied, timing, value, highest_0, lowest_1)))
            nodes.append(node)
        body.append(instance(label, copied, nodes, f"y_{label}", phases))
        reader = GATE_TYPES[copied.receiver]
        body.append(instance(f"{label}_receiver", reader, [f"y_{label}"], f"yr_{label}", phases))

    measures = []
    figures = []

    def evaluate_part(kind, suffix):
        # The evaluate copy keeps its control phase on for a whole window in
        # the measured cycle, so that an evaluate longer than its slot is still timed
        evaluated = GATE_TYPES[kind]
        opens = opening[kind]
        control_fall = marks(evaluated, timing, MEASURED_CYCLE).control_fall
        cases = CASES[kind]
        copy(f"low{suffix}", kind, cases["low"], shared)
        top, control = f"top_evaluate{suffix}", f"control_evaluate{suffix}"
        own = dict(shared, **{evaluated.top: top, evaluated.control: control})
        body.append(waveform(top, top, pulse_points(evaluate_windows(timing, evaluated.top, opens, window_end, False), vdd)))
        body.append(waveform(control, control, pulse_points(
            evaluate_windows(timing, evaluated.control, opens, window_end, True), vdd)))
        copy(f"evaluate{suffix}", kind, cases["evaluate"], own)
        body.append(limit_source(f"limit_evaluate{suffix}", f"y_evaluate{suffix}", window_end))

        # A gate with its control device at Y evaluates in a long slot and is
        # settled when the control phase falls, whose step onto a low Y is
        # credited to the settle level. It is read before the next half's
        # phases rise, since the reader's precharge lifts Y after that. A
        # short-slot gate gets no credit, as its node is still falling then.
        measures.extend([
            f"meas tran low_before{suffix} find v(y_low{suffix}) at={control_fall - edge / 2:.6e}",
            f"meas tran low_after{suffix} find v(y_low{suffix}) at={control_fall + edge / 2 + KICK_READ:.6e}",
            f"let kick{suffix} = low_before{suffix} - low_after{suffix}",
            f"let credit{suffix} = kick{suffix}",
            f"if kick{suffix} < 0",
            f"let credit{suffix} = 0",
            "end",
        ])
        if not evaluated.control_at_y:
            measures.append(f"let credit{suffix} = 0")
        measures.extend([
            f"let target{suffix} = {highest_0 - MARGIN:.6g} + credit{suffix}",
            f"print kick{suffix}",
            f"meas tran evaluate_start{suffix} find v(y_evaluate{suffix}) at={opens + edge / 2:.6e}",
            f"meas tran evaluate{suffix} trig at={opens:.6e} targ v(limit_evaluate{suffix}) val={highest_0:.6g} "
            f"fall=1 td={opens:.6e}",
            f"meas tran settle{suffix} trig at={opens:.6e} targ v(limit_evaluate{suffix}) val=$&target{suffix} "
            f"fall=1 td={opens:.6e}",
        ])
        figures.extend(f"{name}{suffix}" for name in ("kick", "evaluate_start", "evaluate", "settle"))

    for label in HELD_CASES:
        if label in CASES[gate.kind]:
            copy(label, gate.kind, CASES[gate.kind][label], shared)
    evaluate_part(gate.kind, "")
    for kind in companions:
        evaluate_part(kind, f"_{kind}")

    # capacitance of Y, driver holding and receiver evaluating
    ramp = [(0.0, highest_0), (CAP_RAMP[0], highest_0), (CAP_RAMP[1], lowest_1)]
    held = {phase: "0" for phase in PHASES}
    evaluating = dict(held, **{receiver.control: "vdd"})
    held_inputs = [("0" if isinstance(CASES[gate.kind]["high"][name], int) else "highest_0") for name in gate.inputs]
    body += [
        waveform("ramp", "ramp", ramp),
        "Vdriver ydriver ramp 0",
        instance("driver", gate, held_inputs, "ydriver", held),
        "Vreceiver yreceiver ramp 0",
        instance("receiver", receiver, ["yreceiver"], "yreceived", evaluating),
    ]

    held_from, held_to = at.control_fall + edge / 2, at.reader_end
    measures += [
        f"meas tran precharged_high find v(y_high) at={at.precharge_end + edge / 2:.6e}",
        f"meas tran before_precharge_fall find v(y_high) at={at.precharge_end - edge / 2:.6e}",
        f"meas tran before_control_fall find v(y_high) at={at.control_fall - edge / 2:.6e}",
        f"meas tran after_control_fall find v(y_high) at={at.control_fall + edge / 2:.6e}",
        f"meas tran held_high min v(y_high) from={held_from:.6e} to={held_to:.6e}",
        f"meas tran held_low_all max v(y_low) from={at.control_fall - edge / 2:.6e} to={at.next_precharge - edge / 2:.6e}",
        f"meas tran qdriver integ i(vdriver) from={CAP_RAMP[0] - 0.5e-9:.6e} to={CAP_RAMP[1] + 0.5e-9:.6e}",
        f"meas tran qreceiver integ i(vreceiver) from={CAP_RAMP[0] - 0.5e-9:.6e} to={CAP_RAMP[1] + 0.5e-9:.6e}",
    ]
    figures += [
        "precharged_high",
        "before_precharge_fall",
        "before_control_fall",
        "after_control_fall",
        "held_high",
        "held_low_all",
        "qdriver",
        "qreceiver",
    ]
    for index, (begin, end) in enumerate(held_low_windows(at, edge)):
        measures.append(f"meas tran held_low_{index} max v(y_low) from={begin:.6e} to={end:.6e}")
        figures.append(f"held_low_{index}")
    if "share" in CASES[gate.kind]:
        measures.append(f"meas tran held_high_share min v(y_share) from={held_from:.6e} to={held_to:.6e}")
        figures.append("held_high_share")

    # Precharge in the short slot
    #
    # A gate with its control device at Y precharges in w1 or w3. A copy
    # whose precharge phase stays high from the measured cycle on is timed to
    # the level that keeps the held high MARGIN above the lowest 1 after the
    # losses that the held copy shows from the end of its precharge on.
    if gate.control_at_y:
        top = "top_precharge"
        rise = timing.cycle_start(MEASURED_CYCLE) + timing.phase_edges()[gate.top][0]
        top_windows = windows(timing, gate.top, range(MEASURED_CYCLE + 1))
        top_windows[-1] = (top_windows[-1][0], stop + 1e-9)
        body.append(waveform(top, top, pulse_points(top_windows, vdd)))
        copy("precharge", gate.kind, CASES[gate.kind]["high"], dict(shared, **{gate.top: top}))
        body.append(rising_limit_source("limit_precharge", "y_precharge", rise + EVALUATE_WINDOW))
        measures += [
            f"let needed = {lowest_1 + MARGIN:.6g} + before_precharge_fall - held_high",
            "print needed",
            f"meas tran precharge trig at={rise:.6e} targ v(limit_precharge) val=$&needed rise=1 td={rise:.6e}",
        ]
        figures += ["needed", "precharge"]

    lines = [*body, ".control", f"tran {STEP:.3e} {stop:.6e}", *measures, ".endc", ".end", ""]
    deck = Deck(f"{point.name}_{corner.name}", "\n".join(lines), tuple(figures))
    return CycleDeck(deck, point, corner, at, window_end, companions)


# Hold deck
#
# The gate is precharged once and its control phase then stays high, with
# its inputs held in each state. A second copy in each state has its
# control phase fall at the hold row, and the step that this edge couples
# onto Y, read STEP_READ after the edge against the first copy, is added to
# the lowest 1 to give the threshold of the hold.

def conducts(gate, state):
    on = {name for name, bit in zip(gate.inputs, state) if bit == "1"}
    return any(all(name in on for name in strip) for strip in gate.strips)


def hold_states(gate):
    """Every state in which Y holds and at least one strip is cut by a single off device."""
    if gate.kind == "rotator":
        # The selects are complementary, so only their decoded states exist.
        # By symmetry the selected strip is strip 0, cut by its data device,
        # while every other data input is on and strips 1, 2 and 4 are cut by
        # one select each.
        return (case_state(gate, rotator_case((1, 0), (1, 1))),)
    found = []
    for bits in itertools.product("01", repeat=len(gate.inputs)):
        state = "".join(bits)
        if conducts(gate, state):
            continue
        for index, bit in enumerate(state):
            if bit == "0" and conducts(gate, state[:index] + "1" + state[index + 1:]):
                found.append(state)
                break
    return tuple(found)


def single_cuts(gate, state):
    bits = dict(zip(gate.inputs, state))
    return sum(1 for strip in gate.strips if sum(bits[name] == "0" for name in strip) == 1)


def leakiest_states(gate):
    """The hold states with the most strips cut by a single device.

    A strip cut by two off devices leaks less than the same strip cut by
    one, so a state is dominated by one that differs from it only there.
    """
    states = hold_states(gate)
    most = max(single_cuts(gate, state) for state in states)
    return tuple(state for state in states if single_cuts(gate, state) == most)


@dataclass
class HoldDeck:
    deck: Deck
    point: Point
    states: tuple
    precharge_end: float
    window_end: float
    corner: CornerPoint = HOT


def hold_deck(point, wiring, highest_0, lowest_1, corner=HOT):
    gate, receiver = point.gate, point.receiver
    timing = corner.timing
    vdd = corner.vdd
    edge = timing.edge
    first = range(1)
    top_window = windows(timing, gate.top, first)[0]
    precharge_end = top_window[1]
    # A control device at the bottom turns on once the precharge has ended
    control_rises = [rise for rise, _ in windows(timing, gate.control, range(2))]
    control_rise = control_rises[0] if gate.control_at_y else min(t for t in control_rises if t >= precharge_end)
    step_at = precharge_end + HOLD_ROW
    window_end = precharge_end + HOLD_LIMIT
    stop = window_end + 1e-9
    levels = {False: {"0": highest_0, "1": lowest_1}, True: {"0": 0.0, "1": vdd}}
    states = leakiest_states(gate)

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
    for state in states:
        nodes = []
        for name, bit in zip(gate.inputs, state):
            node = f"{name.lower()}_{state}"
            body.append(f"V{node} {node} 0 {levels[name in gate.static][bit]:g}")
            nodes.append(node)
        for copy in ("held", "step"):
            # The receiver's phases stay low. A type 2 gate's control phase is
            # its reader's top phase, which would lift Y through the reader's
            # gate for as long as the control phase is held.
            idle = {phase: "0" for phase in PHASES}
            phases = dict(idle, **{gate.top: "top", gate.control: f"control_{copy}"})
            label = f"{copy}_{state}"
            body.append(instance(label, gate, nodes, f"y_{label}", phases))
            body.append(instance(f"{label}_receiver", receiver, [f"y_{label}"], f"yr_{label}", idle))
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
    deck = Deck(f"{point.name}_hold_{corner.name}", "\n".join(lines), tuple(figures))
    return HoldDeck(deck, point, states, precharge_end, window_end, corner)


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
    settle: float | None = None
    kick: float = 0.0
    precharge: float | None = None
    companions: dict = field(default_factory=dict)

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
    holds: dict = field(default_factory=dict)


def crossing(time, start, window_end):
    """A measured crossing, or None when it lies at the forced end of its window."""
    if start + time >= window_end - LIMIT_GUARD:
        return None
    return time


def corner_figures(built, figures, highest_0, lowest_1):
    gate = built.point.gate
    held = figures["held_high"]
    state = case_state(gate, CASES[gate.kind]["high"])
    if "held_high_share" in figures and figures["held_high_share"] < held:
        held, state = figures["held_high_share"], SHARE_STATE
    if figures["evaluate_start"] <= highest_0:
        evaluate = 0.0
    else:
        evaluate = crossing(figures["evaluate"], built.marks.opens, built.window_end)
    timing = built.corner.timing

    def settle(suffix, kind):
        opens = marks(GATE_TYPES[kind], timing, MEASURED_CYCLE).opens
        return crossing(figures[f"settle{suffix}"], opens, built.window_end)

    precharge = None
    if "precharge" in figures:
        rise = timing.cycle_start(MEASURED_CYCLE) + timing.phase_edges()[gate.top][0]
        precharge = crossing(figures["precharge"], rise, rise + EVALUATE_WINDOW)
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
        settle=settle("", gate.kind),
        kick=figures["kick"],
        precharge=precharge,
        companions={kind: settle(f"_{kind}", kind) for kind in built.companions},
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

# Phases high in the slot that each control phase opens
EVALUATE_PHASES = {"P1": ("P1", "P2"), "P2": ("P2",), "P3": ("P3", "P4"), "P4": ("P4",)}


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
    # The receiver sees the phases of the slot that the gate's control phase
    # opens. A type 3 reader of a type 2 gate precharges then.
    holding = {phase: "vdd" if phase in EVALUATE_PHASES[gate.control] else "0" for phase in PHASES}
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
        points += grid_points(family) if grid in ("full", "joint") else present_points(family)
    return points


def read_runs(decks, workdir, workers=None):
    """Outcomes of decks that have already run, read from their logs, for judging a sweep again."""
    outcomes = []
    for deck in decks:
        folder = Path(workdir) / deck.name
        log = folder / "ngspice.log"
        try:
            if not log.is_file() or (folder / "deck.spice").read_text() != deck.text:
                raise SimulationError(f"{deck.name}: no finished run of this deck in {folder}")
            output = log.read_text(errors="replace")
            check_output(output, deck.name)
            outcomes.append(Outcome(deck.name, folder, figures=parse_figures(output, deck.figures, deck.name)))
        except (SimulationError, OSError) as problem:
            outcomes.append(Outcome(deck.name, folder, error=str(problem)))
    return outcomes


def finished(deck, workdir):
    folder = Path(workdir) / deck.name
    try:
        return (folder / "ngspice.log").is_file() and (folder / "deck.spice").read_text() == deck.text
    except OSError:
        return False


def resume_runs(decks, workdir, workers):
    """Read the decks whose same text has already run, and run the others."""
    done = [deck for deck in decks if finished(deck, workdir)]
    outcomes = {outcome.name: outcome for outcome in read_runs(done, workdir)}
    missing = [deck for deck in decks if deck.name not in outcomes]
    outcomes.update((outcome.name, outcome) for outcome in run_decks(missing, workdir, workers))
    return [outcomes[deck.name] for deck in decks]


def run_levels(points, level_list, extracted, workdir, workers, cells=Path("cells"), symmetry=False, checked=None,
               runner=None):
    """One run per level pair, every deck of every pair on the workers at once."""
    runner = runner or run_decks
    wiring = read_all_wiring(extracted)
    runs = {levels: Run(*levels, wiring) for levels in level_list}
    results = {}
    extra = []
    for levels in level_list:
        for point in points:
            placed = point.at(levels) if len(level_list) > 1 else point
            results.setdefault(placed.name, Result(placed))
    if symmetry and any(point.family.name == "inverter" for point in points) and len(level_list) == 1:
        extra = [Point(SYMMETRY, INVERTER_PRESENT), Point(FAMILIES["inverter"], INVERTER_PRESENT)]
        for point in extra:
            results.setdefault(point.name, Result(point))

    widths = {}
    for result in results.values():
        point = result.point
        if point.gate.kind not in DRAWN:
            continue
        key = (point.gate.cell, point.sizes.devices)
        if key not in widths:
            widths[key] = placed_width(point.gate, point.sizes, cells)
        result.width = widths[key]

    def levels_of(point):
        return point.levels or level_list[0]

    cycle_decks = [
        cycle_deck(result.point, corner, wiring, *levels_of(result.point))
        for result in results.values()
        for corner in CORNER_POINTS
    ]
    hold_decks = [
        hold_deck(result.point, wiring, *levels_of(result.point), corner)
        for result in results.values()
        for corner in HOLD_POINTS
    ]
    built = {item.deck.name: item for item in [*cycle_decks, *hold_decks]}
    decks = [item.deck for item in [*hold_decks, *cycle_decks]]

    for outcome in runner(decks, workdir, workers):
        item = built[outcome.name]
        result = results[item.point.name]
        run = runs[levels_of(item.point)]
        highest_0, lowest_1 = levels_of(item.point)
        if not outcome.ok:
            result.failures.append(outcome.error)
            run.failures.append(outcome.error)
            continue
        try:
            if isinstance(item, HoldDeck):
                result.holds[item.corner.name] = hold_figures(item, outcome.figures, lowest_1)
            else:
                result.corners[item.corner.name] = corner_figures(item, outcome.figures, highest_0, lowest_1)
        except SizingError as problem:
            result.failures.append(str(problem))
            run.failures.append(str(problem))

    for result in results.values():
        if len(result.holds) == len(HOLD_POINTS):
            result.hold = min(result.holds.values(), key=hold_key)

    symmetric_names = {point.name for point in extra if point.family is SYMMETRY}
    for levels, run in runs.items():
        run.results = [
            result for name, result in results.items()
            if name not in symmetric_names and levels_of(result.point) == levels
            and (result.point in points or result.point.levels)
        ]
        run.symmetry = [results[point.name] for point in extra]

    # The hand check runs on the present sizes at the stated levels
    checked = checked or level_list[0]
    run = runs[checked]
    present = [result for result in run.results if result.point.is_present and result.point.gate.kind in DRAWN]
    run.checks = hand_checks(run, present, workdir, workers)
    return [runs[levels] for levels in level_list]


def run_sweep(points, extracted, workdir, workers, highest_0, lowest_1, cells=Path("cells"), symmetry=True):
    return run_levels(points, [(highest_0, lowest_1)], extracted, workdir, workers, cells, symmetry)[0]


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


# Joint choice
#
# Every rule is turned into a slack, a share of its own limit that is
# positive where the rule holds, so that the worst slack names the rule that
# binds. The register slice takes the inverter and the AOI22, whose short
# slots and long-slot evaluates share each half of the rated clock. A block
# with fq_nand3_t2 in t3 and the rotator strip in t2 adds the NAND3 and the
# rotator, whose highest clock is reported against the rated one.

@dataclass(frozen=True)
class Slack:
    rule: str
    value: float
    shown: str


def held_slack(result, highest_0, lowest_1, name):
    found = []
    for corner in CORNER_POINTS:
        figures = result.corners.get(corner.name)
        if figures is None:
            found.append(Slack(f"{name} not run at {corner.name}", -math.inf, "failed"))
            continue
        high = figures.held_high - lowest_1
        slack = (figures.held_high - (lowest_1 + MARGIN)) / MARGIN
        found.append(Slack(f"{name} held high at {corner.name}", slack, f"{high * 1e3:.0f} mV"))
        if result.point.family.slot == "long":
            low = highest_0 - figures.held_low
            slack = (highest_0 - MARGIN - figures.held_low) / MARGIN
            found.append(Slack(f"{name} held low at {corner.name}", slack, f"{low * 1e3:.0f} mV"))
    return found


def hold_slack(result, name):
    found = []
    for corner in HOLD_POINTS:
        hold = result.holds.get(corner.name)
        if hold is None:
            found.append(Slack(f"{name} hold not run at {corner.name}", -math.inf, "failed"))
            continue
        time = hold_key(hold)
        shown = f"> {HOLD_LIMIT * 1e9:.0f} ns" if hold.time is None else f"{time * 1e9:.0f} ns"
        found.append(Slack(f"{name} hold at {corner.name}", (time - HOLD_ROW) / HOLD_ROW, shown))
    return found


def own_slacks(result, highest_0, lowest_1):
    name = result.point.family.name
    found = [Slack(f"{name} run failed", -math.inf, failure) for failure in result.failures[:1]]
    return found + held_slack(result, highest_0, lowest_1, name) + hold_slack(result, name)


def figure(result, corner, name, companion=None):
    figures = result.corners.get(corner.name) if result else None
    if figures is None:
        return None
    return figures.companions.get(companion) if companion else getattr(figures, name)


def longest(*values):
    return None if any(value is None for value in values) else max(values)


@dataclass
class Halves:
    corner: CornerPoint
    w1: float | None
    w3: float | None
    first: float | None
    second: float | None

    @property
    def half(self):
        return 0.5e-6 / self.corner.mhz

    @property
    def slack(self):
        if self.first is None or self.second is None:
            return -math.inf
        return (self.half - max(self.first, self.second)) / self.half

    @property
    def mhz(self):
        if self.first is None or self.second is None:
            return None
        return 0.5e-6 / max(self.first, self.second)


@dataclass
class Choice:
    highest_0: float
    lowest_1: float
    inverter: Result | None = None
    aoi22: Result | None = None
    nand3: Result | None = None
    rotator: Result | None = None
    short: Result | None = None
    slacks: list = field(default_factory=list)
    ratio: float = 0.0

    @property
    def binding(self):
        return worst(self.slacks)

    @property
    def score(self):
        binding = self.binding
        return -math.inf if binding is None else binding.value

    @property
    def met(self):
        return self.score >= 0

    @property
    def templates(self):
        return (self.inverter, self.short, self.aoi22, self.nand3, self.rotator)


def halves(corner, w1_work, w3_work, first_long, second_long):
    gaps = GAPS[corner.corner]
    w1, w3 = longest(*w1_work), longest(*w3_work)
    first_long, second_long = longest(*first_long), longest(*second_long)
    first = None if w1 is None or first_long is None else gaps["gap41"] + w1 + first_long
    second = None if w3 is None or second_long is None else gaps["gap23"] + w3 + second_long
    return Halves(corner, w1, w3, first, second)


def register_halves(choice, corner):
    """fq_reg4: the type 4 work and the type 1 precharge in t1, the LDN inverter and the AOI22 precharge in t3."""
    return halves(
        corner,
        (figure(choice.short, corner, "settle"), figure(choice.inverter, corner, "precharge")),
        (figure(choice.short, corner, "", "t2_load"), figure(choice.aoi22, corner, "precharge")),
        (figure(choice.inverter, corner, "settle"),),
        (figure(choice.aoi22, corner, "settle"),),
    )


def block_halves(choice, corner):
    """A block with fq_nand3_t2 in t3 and the rotator strip in t2 beside the register slice's gates."""
    return halves(
        corner,
        (figure(choice.short, corner, "settle"), figure(choice.inverter, corner, "precharge"),
         figure(choice.rotator, corner, "precharge")),
        (figure(choice.nand3, corner, "settle"), figure(choice.inverter, corner, "precharge"),
         figure(choice.aoi22, corner, "precharge")),
        (figure(choice.inverter, corner, "settle"), figure(choice.rotator, corner, "settle")),
        (figure(choice.inverter, corner, "settle"), figure(choice.aoi22, corner, "settle")),
    )


def chain_halves(choice, corner):
    """The swing bench's chain, fq_nand3_t2 in t3 between the inverters."""
    return halves(
        corner,
        (figure(choice.short, corner, "settle"), figure(choice.inverter, corner, "precharge")),
        (figure(choice.nand3, corner, "settle"), figure(choice.inverter, corner, "precharge")),
        (figure(choice.inverter, corner, "settle"),),
        (figure(choice.inverter, corner, "settle"),),
    )


def register_slacks(choice):
    found = []
    for corner in CORNER_POINTS:
        halves = register_halves(choice, corner)
        shown = "failed" if halves.slack == -math.inf else (
            f"{max(halves.first, halves.second) * 1e9:.2f} of {halves.half * 1e9:.2f} ns")
        found.append(Slack(f"fq_reg4 half cycle at {corner.name}", halves.slack, shown))
    return found


def worst(slacks):
    return min(slacks, key=lambda slack: slack.value) if slacks else None


def leximin(slacks):
    """Slack values from the worst up, so that a rule shared by two sets is passed over to the next one."""
    return tuple(sorted(slack.value for slack in slacks))


def block_ratio(choice):
    """The least ratio over the corner points of the block's highest clock to the rated clock."""
    ratios = []
    for corner in CORNER_POINTS:
        mhz = block_halves(choice, corner).mhz
        ratios.append(0.0 if mhz is None else mhz / corner.mhz)
    return min(ratios)


def by_family(run, name):
    return sorted((result for result in run.results if result.point.family.name == name
                   and result.point.sizes in {point.sizes for point in grid_points(FAMILIES[name])}),
                  key=lambda result: result.point.name)


def choose(run):
    """The best joint point at one level pair, or None where a template has no point."""
    h0, l1 = run.highest_0, run.lowest_1
    found = {name: by_family(run, name) for name in FAMILIES}
    if not all(found.values()):
        return None

    # Register slice
    best_set = None
    for inverter, short, aoi22 in itertools.product(found["inverter"], found["short_inverter"], found["aoi22"]):
        choice = Choice(h0, l1, inverter, aoi22, short=short)
        slacks = [*(slack for result in (inverter, short, aoi22) for slack in own_slacks(result, h0, l1)),
                  *register_slacks(choice)]
        key = leximin(slacks)
        if best_set is None or key > best_set[0]:
            best_set = (key, choice, slacks)
    _, choice, register = best_set

    # The rotator strip is judged by its own rules and reported, but it does
    # not set the levels, since no arrangement of it is settled yet
    choice.rotator = max(found["rotator"], key=lambda result: (
        worst(own_slacks(result, h0, l1)).value, -slowest(result), result.point.name))

    # Block with the NAND3: its own rules first, then its highest clock
    best_nand3 = None
    for nand3 in found["nand3"]:
        slacks = own_slacks(nand3, h0, l1)
        value = worst(slacks).value
        choice.nand3 = nand3
        ratio = block_ratio(choice)
        key = (min(value, 0.0), ratio, value)
        if best_nand3 is None or key > best_nand3[0]:
            best_nand3 = (key, nand3, slacks, ratio)
    _, choice.nand3, block, choice.ratio = best_nand3
    choice.slacks = register + block
    return choice


def best_choice(choices):
    found = [choice for choice in choices if choice is not None]
    if not found:
        return None
    return max(found, key=lambda choice: (leximin(choice.slacks), choice.ratio, -choice.highest_0, choice.lowest_1))


# Staged search
#
# The sizes are first swept at one level pair in the middle of the level
# grid. The points of each template that no other point beats in both its
# own worst slack and its slowest evaluate go on, at most CANDIDATES of them
# spread along that front, to the whole level grid.

STAGE_LEVELS = (0.07, 0.47)
CANDIDATES = {"inverter": 3, "short_inverter": 3, "nand3": 3, "aoi22": 3, "rotator": 2}


def slowest(result):
    times = []
    for corner in CORNER_POINTS:
        figures = result.corners.get(corner.name)
        if figures is None or figures.settle is None:
            return math.inf
        times.append(figures.settle * corner.mhz * 2e6)
    return max(times)


def candidates(run, name, count):
    scored = [(worst(own_slacks(result, run.highest_0, run.lowest_1)).value, slowest(result), result)
              for result in by_family(run, name)]
    front = [
        item for item in scored
        if not any(other[0] >= item[0] and other[1] <= item[1] and other[:2] != item[:2] for other in scored)
    ]
    front.sort(key=lambda item: (-item[0], item[1], item[2].point.name))
    if len(front) <= count:
        return [item[2] for item in front]
    if count == 1:
        return [front[0][2]]
    picks = [round(index * (len(front) - 1) / (count - 1)) for index in range(count)]
    return [front[index][2] for index in sorted(set(picks))]


# Short slots file

SLOTS_FILE = Path("benches/short_slots.toml")


def slots_text(choice, command):
    lines = [
        f"# Written by `{command}` (flank_quad.sizing) and not to be edited.",
        "# Short slots at the phase pins that the chosen sizes and levels need, from the schematic sweep, and the",
        "# highest clock, at most the rated one, at which both halves of a chain with fq_nand3_t2 in t3 fit.",
        "# w3_register covers the LDN gate's evaluate and the type 3 precharges of a block without fq_nand3_t2.",
        "# evaluate is the inverter's settle, the slowest type 1 evaluate in t2 and type 3 evaluate in t4.",
        f"# Chosen levels: highest 0 {choice.highest_0:g} V, lowest 1 {choice.lowest_1:g} V.",
    ]
    for corner in CORNER_POINTS:
        register = register_halves(choice, corner)
        chain = chain_halves(choice, corner)
        # The swing bench's shift chain holds a type 3 inverter, which
        # precharges in t3, so its P3 also covers that precharge
        shift_w3 = longest(register.w3, figure(choice.inverter, corner, "precharge"))
        evaluate = figure(choice.inverter, corner, "settle")
        values = (register.w1, chain.w3, shift_w3, chain.mhz, evaluate)
        if any(value is None for value in values):
            raise SizingError(f"no short slot at {corner.name}: an evaluate or precharge ran beyond its window")
        mhz = min(chain.mhz, corner.mhz)
        lines += [
            "",
            f"[{corner.name}]",
            f"w1_ns = {register.w1 * 1e9:.3f}",
            f"w3_ns = {chain.w3 * 1e9:.3f}",
            f"w3_register_ns = {shift_w3 * 1e9:.3f}",
            f"nand3_mhz = {math.floor(mhz * 10) / 10:.1f}",
            f"evaluate_ns = {evaluate * 1e9:.3f}",
        ]
    return "\n".join(lines) + "\n"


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
    "| evaluate ss -40 C (ns) | hold 125 C, shorter of tt and ss (ns) | capacitance ratio ss -40 C | width (sites) |"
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
                    f"Hold at 125 C, the shorter of tt and ss: {hold_cell(hold)} ns in state {hold.state}, "
                    f"step {hold.step * 1e3:.1f} mV."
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


# Joint results file

def slack_cell(slack):
    return f"{slack.rule}: {slack.shown} ({slack.value * 100:+.0f} %)"


def sizes_row(result):
    sizes = result.point.sizes
    select = "-" if sizes.select is None else f"{sizes.select.width:g}/{sizes.select.length:g}"
    return (
        f"| {result.point.family.name} | {result.point.gate.cell} | {sizes.precharge.width:g}/{sizes.precharge.length:g} "
        f"| {sizes.control.width:g}/{sizes.control.length:g} | {sizes.logic.width:g}/{sizes.logic.length:g} "
        f"| {select} | {sizes.node_cap:g} |"
    )


def family_rows(run, name):
    h0, l1 = run.highest_0, run.lowest_1
    lines = [
        "| point | held high - lowest 1, least (mV) | highest 0 - held low, least (mV) | hold tt 125 C (ns) "
        "| hold ss 125 C (ns) | settle ss -40 C (ns) | settle tt -40 C (ns) | precharge ss -40 C (ns) | worst own rule |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    tt_cold = CORNER_POINTS[3]
    for result in by_family(run, name):
        corners = [result.corners.get(corner.name) for corner in CORNER_POINTS]
        if any(figures is None for figures in corners):
            lines.append(f"| {result.point.sizes.label} | failed |||||||| |")
            continue
        high = min(figures.held_high for figures in corners) - l1
        low = "-" if result.point.family.slot == "short" else millivolts(h0 - max(f.held_low for f in corners))
        holds = [hold_cell(result.holds.get(corner.name)) for corner in HOLD_POINTS]
        cold, tt_figures = result.corners[COLD.name], result.corners[tt_cold.name]
        binding = worst(own_slacks(result, h0, l1))
        lines.append(
            f"| {result.point.sizes.label} | {millivolts(high)} | {low} | {holds[0]} | {holds[1]} "
            f"| {nanoseconds(cold.settle, EVALUATE_WINDOW)} | {nanoseconds(tt_figures.settle, EVALUATE_WINDOW)} "
            f"| {nanoseconds(cold.precharge, EVALUATE_WINDOW) if result.point.gate.control_at_y else '-'} "
            f"| {slack_cell(binding)} |"
        )
    return lines


def joint_text(runs, command, extracted, first=None):
    choices = {(run.highest_0, run.lowest_1): choose(run) for run in runs}
    chosen = best_choice(choices.values())
    lines = [
        "# Joint sizing sweep results",
        "",
        f"Made by `{command}`, run on the schematic templates with the wiring capacitance of `{extracted}`.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| level pairs (highest 0, lowest 1) | {', '.join(f'{r.highest_0:g} and {r.lowest_1:g} V' for r in runs)} |",
        f"| chain margin asked | {MARGIN * 1e3:.0f} mV |",
        f"| hold row, hold window | {HOLD_ROW * 1e9:.0f} ns at {', '.join(c.name for c in HOLD_POINTS)}, "
        f"{HOLD_LIMIT * 1e9:.0f} ns |",
        f"| evaluate window | {EVALUATE_WINDOW * 1e9:.0f} ns |",
        f"| corner points | {', '.join(f'{c.name} ({c.vdd:g} V, {c.mhz:g} MHz)' for c in CORNER_POINTS)} |",
        f"| gaps tt, ss | {GAPS['tt']['gap41'] * 1e12:.0f} and {GAPS['tt']['gap23'] * 1e12:.0f} ps, "
        f"{GAPS['ss']['gap41'] * 1e12:.0f} and {GAPS['ss']['gap23'] * 1e12:.0f} ps (gap41, gap23) |",
        "",
        "## Level pairs",
        "",
        "| highest 0 (V) | lowest 1 (V) | worst rule | slack | NAND3 block clock over rated, least |",
        "|---|---|---|---|---|",
    ]
    for (h0, l1), choice in choices.items():
        if choice is None:
            lines.append(f"| {h0:g} | {l1:g} | no template ran | - | - |")
            continue
        binding = choice.binding
        lines.append(f"| {h0:g} | {l1:g} | {binding.rule}: {binding.shown} | {binding.value * 100:+.0f} % "
                     f"| {choice.ratio:.2f} |")

    if chosen is None:
        lines += ["", "No level pair ran every template.", ""]
    else:
        run = next(run for run in runs if (run.highest_0, run.lowest_1) == (chosen.highest_0, chosen.lowest_1))
        verdict = "meets every rule" if chosen.met else "misses"
        binding = chosen.binding
        lines += [
            "",
            "## Chosen point",
            "",
            f"Highest 0 {chosen.highest_0:g} V and lowest 1 {chosen.lowest_1:g} V. The point {verdict}; "
            f"the rule that binds is {binding.rule}, {binding.shown}, a slack of {binding.value * 100:+.1f} %.",
            "",
            "| template | cell | precharge W/L (um) | control W/L (um) | logic W/L (um) | select W/L (um) | node (fF) |",
            "|---|---|---|---|---|---|---|",
            *(sizes_row(result) for result in chosen.templates),
            "",
            "### Rules, worst first",
            "",
            "| rule | figure | slack |",
            "|---|---|---|",
        ]
        for slack in sorted(chosen.slacks, key=lambda slack: slack.value)[:16]:
            lines.append(f"| {slack.rule} | {slack.shown} | {slack.value * 100:+.1f} % |")

        rotator = own_slacks(chosen.rotator, chosen.highest_0, chosen.lowest_1)
        lines += [
            "",
            "### Rotator strip",
            "",
            "The rotator strip is judged by the same rules but does not set the levels. Its rules, worst first:",
            "",
            "| rule | figure | slack |",
            "|---|---|---|",
        ]
        for slack in sorted(rotator, key=lambda slack: slack.value)[:8]:
            lines.append(f"| {slack.rule} | {slack.shown} | {slack.value * 100:+.1f} % |")
        lines += [
            "",
            "### Short slots and half cycles",
            "",
            "w1 is the longer of the type 4 inverter's settle and the type 1 precharge, w3 of fq_reg4 the longer of "
            "the LDN inverter's settle and the AOI22's precharge, and w3 of a NAND3 block the longest of the "
            "NAND3's settle and the type 3 precharges. A block also carries the rotator strip in t2.",
            "",
            "| corner | w1 fq_reg4 (ns) | w3 fq_reg4 (ns) | fq_reg4 halves (ns) | half (ns) | w1 block (ns) "
            "| w3 block (ns) | block halves (ns) | block clock (MHz) | NAND3 chain clock (MHz) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for corner in CORNER_POINTS:
            register = register_halves(chosen, corner)
            block = block_halves(chosen, corner)
            chain = chain_halves(chosen, corner)

            def pair(halves):
                return f"{nanoseconds(halves.first)}, {nanoseconds(halves.second)}"

            lines.append(
                f"| {corner.name} | {nanoseconds(register.w1)} | {nanoseconds(register.w3)} | {pair(register)} "
                f"| {register.half * 1e9:.2f} | {nanoseconds(block.w1)} | {nanoseconds(block.w3)} | {pair(block)} "
                f"| {'failed' if block.mhz is None else f'{block.mhz:.1f}'} "
                f"| {'failed' if chain.mhz is None else f'{chain.mhz:.1f}'} |"
            )

        lines += [
            "",
            "### Hold of every template",
            "",
            "| template | state | tt 125 C (ns) | ss 125 C (ns) | control-phase step tt, ss (mV) |",
            "|---|---|---|---|---|",
        ]
        for result in chosen.templates:
            holds = [result.holds.get(corner.name) for corner in HOLD_POINTS]
            states = {hold.state for hold in holds if hold}
            steps = ", ".join(millivolts(hold.step) if hold else "failed" for hold in holds)
            lines.append(f"| {result.point.family.name} | {', '.join(sorted(states))} | {hold_cell(holds[0])} "
                         f"| {hold_cell(holds[1])} | {steps} |")

        for name in FAMILIES:
            lines += ["", f"## {name} at the chosen levels", "", *family_rows(run, name)]

    if first is not None:
        lines += [
            "",
            f"## First stage, every size at {first.highest_0:g} V and {first.lowest_1:g} V",
            "",
            "The points that went on to the level grid are those of the second stage above.",
        ]
        for name in FAMILIES:
            if by_family(first, name):
                lines += ["", f"### {name}", "", *family_rows(first, name)]

    for run in ([first] if first is not None else []) + list(runs):
        if run.checks:
            lines += [
                "",
                f"## Hand check of the evaluate time, at {run.highest_0:g} V and {run.lowest_1:g} V",
                "",
                "| point | corner | Y at opening (V) | C (fF) | I at mid-swing (uA) | estimate (ns) | simulated (ns) "
                "| result |",
                "|---|---|---|---|---|---|---|---|",
            ]
            for check in run.checks:
                simulated = "-" if check.start is None else nanoseconds(check.simulated, EVALUATE_WINDOW)
                lines.append(
                    f"| {check.point.sizes.label} | {check.corner.name} | {scaled(check.start, 1, 3)} "
                    f"| {scaled(check.capacitance, 1e15, 2)} | {scaled(check.middle_current, 1e6, 3)} "
                    f"| {scaled(check.estimate, 1e9, 2)} | {simulated} | {check.result} |"
                )

    failures = [failure for run in runs for failure in run.failures]
    if failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {failure}" for failure in failures]
    lines.append("")
    return "\n".join(lines), chosen


def write_joint_table(runs, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        head = ["family", "point", "highest_0", "lowest_1", "hold_tt_ns", "hold_ss_ns"]
        names = ("held_high", "held_low", "evaluate_ns", "settle_ns", "precharge_ns", "kick", "t4_ns", "t2_load_ns")
        for corner in CORNER_POINTS:
            head += [f"{corner.name}_{name}" for name in names]
        writer.writerow(head)

        def time(value):
            return "" if value is None else f"{value * 1e9:.3f}"

        for run in runs:
            for result in run.results:
                holds = [result.holds.get(corner.name) for corner in HOLD_POINTS]
                row = [result.point.family.name, result.point.sizes.label, run.highest_0, run.lowest_1]
                row += ["" if hold is None or hold.time is None else f"{hold.time * 1e9:.2f}" for hold in holds]
                for corner in CORNER_POINTS:
                    figures = result.corners.get(corner.name)
                    if figures is None:
                        row += [""] * len(names)
                        continue
                    row += [
                        f"{figures.held_high:.4f}", f"{figures.held_low:.4f}", time(figures.evaluate),
                        time(figures.settle), time(figures.precharge), f"{figures.kick:.4f}",
                        time(figures.companions.get("t4")), time(figures.companions.get("t2_load")),
                    ]
                writer.writerow(row)


def level_argument(text):
    try:
        highest_0, lowest_1 = (float(value) for value in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels must be HIGHEST_0:LOWEST_1 in volts, got {text!r}") from None
    if not 0 <= highest_0 < lowest_1:
        raise argparse.ArgumentTypeError(f"highest 0 {highest_0} must lie below lowest 1 {lowest_1}")
    return highest_0, lowest_1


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
    parser.add_argument("--grid", choices=("joint", "full", "present"), default="joint",
                        help="the joint grid of sizes and levels, the size grid at the stated levels, "
                             "or the present sizes at each node capacitance")
    parser.add_argument("--levels", type=level_argument, action="append",
                        help="HIGHEST_0:LOWEST_1 in place of the level grid of a joint run (repeatable)")
    parser.add_argument("--slots", type=Path, help="write the chosen short slots of a joint run to this file")
    parser.add_argument("--resume", action="store_true",
                        help="read the runs of the same decks already in the work folder, and run only the others")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration that states the swing")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cells and their slot maps")
    return parser.parse_args(arguments)


def joint_main(options, command, stated):
    families = options.family or list(FAMILIES)
    points = select_points(families, "joint")
    level_list = options.levels or level_pairs()
    checked = stated if stated in level_list else level_list[0]
    try:
        runner = resume_runs if options.resume else None
        first = run_levels(points, [STAGE_LEVELS], options.extracted, options.work / "stage_1", options.workers,
                           options.cells, runner=runner)[0]
        chosen_points = [
            Point(result.point.family, result.point.sizes)
            for name in families
            for result in candidates(first, name, CANDIDATES[name])
        ]
        if "nand3" in families:
            chosen_points.append(Point(FAMILIES["nand3"], NAND3_PRESENT))
        runs = run_levels(chosen_points, level_list, options.extracted, options.work / "stage_2", options.workers,
                          options.cells, checked=checked, runner=runner)
        text, chosen = joint_text(runs, command, options.extracted, first)
    except (SizingError, SlotMapError, NetlistError) as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2
    runs = [first, *runs]
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    write_joint_table(runs, options.out.with_suffix(".csv"))
    print(f"sizing: results written to {options.out}")
    failures = [failure for run in runs for failure in run.failures]
    for failure in failures:
        print(f"sizing: failed: {failure}", file=sys.stderr)
    if options.slots is not None:
        if failures or chosen is None:
            print(f"sizing: {options.slots} not written, since the sweep has failed runs", file=sys.stderr)
            return 1
        try:
            options.slots.write_text(slots_text(chosen, command))
        except SizingError as problem:
            print(f"sizing: {problem}", file=sys.stderr)
            return 1
        print(f"sizing: short slots written to {options.slots}")
    return 1 if failures else 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parse_arguments(arguments)
    try:
        highest_0, lowest_1 = stated_swing(options.config)
    except LevelError as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2
    command = " ".join(["python -m flank_quad.sizing", *arguments])
    if options.grid == "joint":
        return joint_main(options, command, (highest_0, lowest_1))
    families = options.family or list(FAMILIES)
    points = select_points(families, options.grid)
    try:
        run = run_sweep(points, options.extracted, options.work, options.workers, highest_0, lowest_1, options.cells)
    except (SizingError, SlotMapError, NetlistError) as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(results_text(run, command, options.extracted))
    write_table(run, options.out.with_suffix(".csv"))
    print(f"sizing: results written to {options.out}")
    for failure in run.failures:
        print(f"sizing: failed: {failure}", file=sys.stderr)
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
