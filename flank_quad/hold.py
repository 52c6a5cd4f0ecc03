import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from flank_quad.netlist import NetlistError, read_cell
from flank_quad.ngspice import Deck, SimulationError, parse_figures, run_decks
from flank_quad.sizing import HOLD_ROW, HOLD_STEP, LIMIT_GUARD, STEP_READ, limit_source, positive
from flank_quad.swing import CAP_RAMP, CORNERS, EDGE, GAP, SHORT_SLOT, STEP, waveform

CONFIG = Path("signoff/fq.toml")
DECK = Path("benches/hold.spice")
SHORT_SLOTS = Path("benches/short_slots.toml")
EXTRACTED = Path("build/extracted")
HAND_LOG = Path("build/signoff/fq.sim.hold/spec/hold/ss_temp_125.0/run.log")
HAND_WORK = Path("build/hold/hand_check")
HAND_REPORT = Path("build/hold/hand_check.md")

PHASES = ("P1", "P2", "P3", "P4")
SUPPLIES = ("VDD", "VSS")
NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
NEXT_PHASE = {"P1": "P2", "P2": "P3", "P3": "P4", "P4": "P1"}
CONTROL_AT_Y = {1: True, 2: False, 3: True, 4: False}

# the gate that reads each gate type's output
READERS = {1: "fq_inv_t3", 2: "fq_inv_t3", 3: "fq_inv_t1"}

# the short slot in which each bottom-controlled type's control phase is high
CONTROL_SLOT = {2: "w3_ns", 4: "w1_ns"}
SLOT_POINTS = ("tt_m40", "tt_25", "tt_125", "ss_m40", "ss_25", "ss_125")
SLOT_KEYS = ("w1_ns", "w3_ns")
KNOWN_SLOT_KEYS = (*SLOT_KEYS, "w3_register_ns", "nand3_mhz", "evaluate_ns")

START = 1e-9
WINDOW = 1000e-9

# Y is read 1 ns after the last phase edge of the precharge. The extracted
# wiring takes a few hundred ps to share out the charge that the falling top
# phase couples onto Y, and a read 25 ps after the edge finds Y 13 mV low.
SETTLE = 1e-9

# The top phase is high for as long as it is at the fastest rated clock,
# 100 MHz with the short slot of the swing bench, not until Y settles. A
# diode-connected precharge never settles: on fq_inv_t1 at ss and 125 C, Y
# keeps rising by 25 to 45 mV for each doubling of the time, and a longer
# pulse would hold longer than a real cycle, which starts its hold from a
# node discharged in the cycle before.
FASTEST_PERIOD = 10e-9
LONG_PHASE = FASTEST_PERIOD / 2 - GAP
PRECHARGE = {"P1": SHORT_SLOT, "P2": LONG_PHASE, "P3": SHORT_SLOT, "P4": LONG_PHASE}


class HoldError(ValueError):
    pass


# Netlist

@dataclass(frozen=True)
class Gate:
    cell: str
    ports: tuple
    type: int
    top: str
    control: str
    inputs: tuple
    upper: str
    lower: str
    logic: tuple

    @property
    def control_at_y(self):
        return CONTROL_AT_Y[self.type]


def terminals(device):
    return device.drain, device.source


def classify(subckt):
    name = subckt.name
    ports = tuple(subckt.ports)
    for needed in ("Y", *SUPPLIES):
        if needed not in ports:
            raise HoldError(f"{name}: no {needed} port")
    phases = [port for port in ports if port in PHASES]
    if len(phases) != 2:
        raise HoldError(f"{name}: a four-phase gate has two phase pins, this one has {phases}")
    inputs = tuple(port for port in ports if port not in (*PHASES, "Y", *SUPPLIES))

    for device in subckt.devices:
        if device.model not in NMOS_MODELS:
            raise HoldError(f"{name}: device {device.name} is a {device.model}, not an nMOS of the kit")
        if device.bulk != "VSS":
            raise HoldError(f"{name}: device {device.name} has its bulk on {device.bulk}, not VSS")

    # precharge device
    diodes = [d for d in subckt.devices if d.gate in terminals(d)]
    precharge = [d for d in diodes if d.gate in phases and d.other(d.gate) == "Y"]
    if len(precharge) != 1 or len(diodes) != 1:
        found = ", ".join(d.name for d in diodes) or "none"
        raise HoldError(f"{name}: needs one diode-connected device from a phase pin to Y, found {found}")
    top = precharge[0].gate
    control = next(phase for phase in phases if phase != top)
    if control != NEXT_PHASE[top]:
        raise HoldError(f"{name}: top phase {top} needs {NEXT_PHASE[top]} as its control phase, not {control}")
    gate_type = PHASES.index(top) + 1

    # control device
    controls = [d for d in subckt.devices if d.gate == control]
    if len(controls) != 1:
        raise HoldError(f"{name}: needs one device on {control}, found {[d.name for d in controls]}")
    device = controls[0]
    ends = set(terminals(device))
    if "Y" in ends and top not in ends:
        at_y, inner = True, device.other("Y")
    elif top in ends and "Y" not in ends:
        at_y, inner = False, device.other(top)
    else:
        raise HoldError(f"{name}: control device {device.name} joins {sorted(ends)}, neither Y nor {top} alone")
    if at_y != CONTROL_AT_Y[gate_type]:
        place = "at Y" if at_y else "at the bottom"
        raise HoldError(f"{name}: a type {gate_type} gate may not have its control device {place}")
    if inner in ports:
        raise HoldError(f"{name}: control device {device.name} leads to the pin {inner}, not into a logic block")
    upper, lower = (inner, top) if at_y else ("Y", inner)

    # logic devices
    logic = tuple(d for d in subckt.devices if d not in (precharge[0], device))
    for item in logic:
        if item.gate not in inputs:
            raise HoldError(f"{name}: logic device {item.name} has its gate on {item.gate}, which is no input pin")
        bad = [net for net in terminals(item) if net in (*SUPPLIES, control) or (net in PHASES and net != top)]
        if bad or item.drain == item.source:
            raise HoldError(f"{name}: logic device {item.name} joins {item.drain} and {item.source}")
        if at_y and "Y" in terminals(item):
            raise HoldError(f"{name}: logic device {item.name} reaches Y past the control device")
        if not at_y and top in terminals(item):
            raise HoldError(f"{name}: logic device {item.name} reaches {top} past the control device")
    if not logic:
        raise HoldError(f"{name}: no logic devices")
    unused = [port for port in inputs if not any(d.gate == port for d in logic)]
    if unused:
        raise HoldError(f"{name}: input pins {unused} drive no logic device")
    touches = {}
    for item in logic:
        for net in terminals(item):
            touches[net] = touches.get(net, 0) + 1
    for net in (upper, lower):
        if net not in touches:
            raise HoldError(f"{name}: no logic device reaches {net}")
    dangling = [net for net, count in touches.items() if count < 2 and net not in (upper, lower)]
    if dangling:
        raise HoldError(f"{name}: the logic block ends at {dangling}, which lead nowhere")
    return Gate(name, ports, gate_type, top, control, inputs, upper, lower, logic)


def conducts(gate, on):
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for device in on:
        parent[root(device.drain)] = root(device.source)
    return root(gate.upper) == root(gate.lower)


def hold_states(gate):
    """Input states that cut Y off from the bottom with one off device on at least one path."""
    states = []
    for bits in product("01", repeat=len(gate.inputs)):
        value = dict(zip(gate.inputs, bits))
        on = [d for d in gate.logic if value[d.gate] == "1"]
        off = [d for d in gate.logic if value[d.gate] == "0"]
        if conducts(gate, on):
            continue
        if any(conducts(gate, [*on, device]) for device in off):
            states.append("".join(bits))
    if not states:
        raise HoldError(f"{gate.cell}: no input state holds Y with a single off device")
    return states


# Configuration

@dataclass(frozen=True)
class Cell:
    gate: Gate
    levels: dict
    states: tuple

    @property
    def name(self):
        return self.gate.cell

    @property
    def lowest_1(self):
        return self.levels["Y"][1]


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise HoldError(f"{path}: {problem}") from None


def level_pair(cell, pin, value):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)):
        raise HoldError(f"{cell}: levels of {pin} must be [highest 0, lowest 1], got {value!r}")
    highest_0, lowest_1 = (float(v) for v in value)
    if not 0 <= highest_0 < lowest_1:
        raise HoldError(f"{cell}: levels of {pin} put the highest 0 {highest_0} at or above the lowest 1 {lowest_1}")
    return highest_0, lowest_1


def schematic_path(table, cell, root):
    pattern = table.get("library", {}).get("schematic")
    if not pattern:
        raise HoldError("the configuration's [library] gives no schematic path")
    return Path(root) / pattern.replace("{cell}", cell)


def load_gate(table, cell, root):
    path = schematic_path(table, cell, root)
    try:
        return classify(read_cell(path, cell))
    except NetlistError as problem:
        raise HoldError(str(problem)) from None


def read_cells(config=CONFIG, root=Path(".")):
    table = read_toml(Path(root) / config, "configuration")
    cells = []
    for entry in table.get("cell", []):
        if "precharge" not in entry:
            continue
        name = entry["name"]
        gate = load_gate(table, name, root)
        if gate.top != entry["precharge"]:
            raise HoldError(f"{name}: the configuration gives precharge {entry['precharge']}, the netlist {gate.top}")
        levels = {pin: level_pair(name, pin, value) for pin, value in entry.get("levels", {}).items()}
        if "Y" not in levels:
            raise HoldError(f"{name}: the configuration states no levels for Y")
        strange = [pin for pin in levels if pin not in (*gate.inputs, "Y")]
        if strange:
            raise HoldError(f"{name}: levels for {strange}, which are not inputs of the netlist")
        cells.append(Cell(gate, levels, tuple(hold_states(gate))))
    if not cells:
        raise HoldError(f"{config}: no [[cell]] has a precharge key")

    readers = {}
    for cell in cells:
        if cell.gate.type not in READERS:
            raise HoldError(f"{cell.name}: no reader is set for type {cell.gate.type} gates")
        reader = READERS[cell.gate.type]
        if reader not in readers:
            readers[reader] = load_gate(table, reader, root)
            if len(readers[reader].inputs) != 1:
                raise HoldError(f"reader {reader} must have one input, it has {readers[reader].inputs}")
    return cells, readers


def read_short_slots(path):
    table = read_toml(path, "short-slot table (written by the sizing sweep)")
    missing = [point for point in SLOT_POINTS if point not in table]
    unknown = [point for point in table if point not in SLOT_POINTS]
    if missing or unknown:
        raise HoldError(f"{path}: needs tables {list(SLOT_POINTS)}, missing {missing}, unknown {unknown}")
    slots = {}
    for point in SLOT_POINTS:
        entry = table[point]
        if not isinstance(entry, dict) or any(key not in entry for key in SLOT_KEYS) or any(
                key not in KNOWN_SLOT_KEYS for key in entry):
            raise HoldError(f"{path}: [{point}] must hold {list(SLOT_KEYS)} and no key but {list(KNOWN_SLOT_KEYS)}")
        for key in SLOT_KEYS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise HoldError(f"{path}: [{point}] {key} must be a positive number of ns, got {value!r}")
        slots[point] = {key: float(entry[key]) for key in SLOT_KEYS}
    return slots


def longest(slots, key):
    return max(entry[key] for entry in slots.values())


# Deck

def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def pulse(rise, fall, stop):
    """A {vdd} pulse whose 50 % points are rise and fall."""
    if fall is None:
        fall = stop + 1e-6
    width = fall - rise - EDGE
    return f"pulse(0 {{vdd}} {ns(rise - EDGE / 2)} {ns(EDGE)} {ns(EDGE)} {ns(width)} {ns(stop + 2e-6)})"


def instance(label, gate, pins):
    return f"X{label} {' '.join(pins[port] for port in gate.ports)} {gate.cell}"


def pins(gate, inputs, y, phases):
    table = {"Y": y, "VDD": "vdd", "VSS": "0", **dict(zip(gate.inputs, inputs))}
    table.update({phase: phases.get(phase, "0") for phase in PHASES if phase in gate.ports})
    return table


def shortest_lines(result, names, carried=None):
    """ngspice lines that set result to the least of names; carried moves a paired value along."""
    lines = [f"let {result} = {names[0]}"]
    if carried:
        lines.append(f"let {carried[0]} = {carried[1][0]}")
    for index, name in enumerate(names[1:], 1):
        lines += [f"if {name} < {result}", f"  let {result} = {name}"]
        if carried:
            lines.append(f"  let {carried[0]} = {carried[1][index]}")
        lines.append("end")
    return lines


@dataclass(frozen=True)
class Times:
    top_rise: float
    top_fall: float
    control_rise: float
    settled: float
    step_fall: float
    read: float
    window_end: float
    stop: float


def times(gate):
    top_rise = START
    top_fall = START + PRECHARGE[gate.top]
    control_rise = top_rise if gate.control_at_y else top_fall + GAP
    settled = max(top_fall, control_rise) + SETTLE
    step_fall = top_fall + HOLD_ROW
    read = step_fall + EDGE / 2 + STEP_READ
    window_end = top_fall + WINDOW
    return Times(top_rise, top_fall, control_rise, settled, step_fall, read, window_end, window_end + 1e-9)


def input_level(cell, pin, bit):
    if pin not in cell.levels:
        return "0" if bit == "0" else "{vdd}"
    return f"{cell.levels[pin][int(bit)]:g}"


def cell_lines(cell, reader, control_off):
    gate, name = cell.gate, cell.name
    at = times(gate)
    control_place = "at Y" if gate.control_at_y else "at the bottom"
    body = [
        "",
        f"* {name}: type {gate.type}, control device {control_place}, hold states {', '.join(cell.states)}",
        f"Vtop_{name} top_{name} 0 {pulse(at.top_rise, at.top_fall, at.stop)}",
        f"Vheld_{name} control_held_{name} 0 {pulse(at.control_rise, None, at.stop)}",
        f"Vstep_{name} control_step_{name} 0 {pulse(at.control_rise, at.step_fall, at.stop)}",
    ]
    copies = ["held", "step"]
    if control_off is not None:
        body.append(
            f"Voff_{name} control_off_{name} 0 {pulse(at.control_rise, at.control_rise + control_off, at.stop)}"
        )
        copies.append("off")

    measures = [f"* {name}"]
    for state in cell.states:
        label = f"{name}_{state}"
        nodes = []
        for pin, bit in zip(gate.inputs, state):
            node = f"{pin.lower()}_{label}"
            body.append(f"V{node} {node} 0 {input_level(cell, pin, bit)}")
            nodes.append(node)
        for copy in copies:
            y = f"y_{copy}_{label}"
            phases = {gate.top: f"top_{name}", gate.control: f"control_{copy}_{name}"}
            body.append(instance(f"{copy}_{label}", gate, pins(gate, nodes, y, phases)))
            body.append(instance(f"{copy}_{label}_reader", reader, pins(reader, [y], f"yr_{copy}_{label}", {})))
        body.append(limit_source(f"limit_{label}", f"y_held_{label}", at.window_end, begin=at.settled))

        measures += [
            f"meas tran start_{label} find v(y_held_{label}) at={at.settled:.6e}",
            f"meas tran held_read_{label} find v(y_held_{label}) at={at.read:.6e}",
            f"meas tran step_read_{label} find v(y_step_{label}) at={at.read:.6e}",
            f"let threshold_{label} = {cell.lowest_1:g} + held_read_{label} - step_read_{label}",
            f"print threshold_{label}",
            *crossing_lines(
                f"hold_{label}_ns", f"crossing_{label}", f"limit_{label}", f"threshold_{label}", f"start_{label}", at
            ),
            f"print hold_{label}_ns",
        ]
        if control_off is not None:
            body.append(limit_source(f"limit_off_{label}", f"y_off_{label}", at.window_end, begin=at.settled))
            measures += [
                f"meas tran start_off_{label} find v(y_off_{label}) at={at.settled:.6e}",
                f"let threshold_off_{label} = {cell.lowest_1:g}",
                *crossing_lines(
                    f"off_{label}_ns",
                    f"crossing_off_{label}",
                    f"limit_off_{label}",
                    f"threshold_off_{label}",
                    f"start_off_{label}",
                    at,
                ),
            ]

    holds = [f"hold_{name}_{state}_ns" for state in cell.states]
    if control_off is None:
        measures += shortest_lines(f"hold_{name}_ns", holds)
    else:
        offs = [f"off_{name}_{state}_ns" for state in cell.states]
        measures += shortest_lines(f"hold_{name}_ns", holds, (f"hold_{name}_control_off_ns", offs))
        measures.append(f"print hold_{name}_control_off_ns")
    measures.append(f"print hold_{name}_ns")
    return body, measures


def crossing_lines(result, crossing, limit, threshold, start, at):
    bound = (WINDOW - LIMIT_GUARD) * 1e9
    return [
        f"meas tran {crossing} trig at={at.top_fall:.6e} targ v({limit}) val=$&{threshold} fall=1 td={at.settled:.6e}",
        f"let {result} = {crossing} * 1e9",
        f"if {start} <= {threshold}",
        f"  let {result} = 0",
        "end",
        f"if {result} >= {bound:g}",
        f"  let {result} = {WINDOW * 1e9:g}",
        "end",
    ]


def deck_text(cells, readers, slots=None, slots_path=SHORT_SLOTS):
    bottom = [cell for cell in cells if not cell.gate.control_at_y]
    if bottom and slots is None:
        raise HoldError("a gate with its control device at the bottom needs the short-slot table")
    control_off = {}
    for cell in bottom:
        key = CONTROL_SLOT[cell.gate.type]
        control_off[cell.name] = longest(slots, key) * 1e-9

    head = [
        "* hold: written by python -m flank_quad.hold from the cell netlists and signoff/fq.toml, do not edit",
        "",
        "* Each dynamic cell is precharged once by its top phase and then holds Y with its control",
        "* device on, in every input state in which one off logic device keeps Y from the bottom",
        "* terminal. Off inputs sit at their highest 0 and on inputs at their lowest 1, static inputs",
        f"* at 0 V or vdd. A second copy in each state drops its control phase {HOLD_ROW * 1e9:g} ns after the top",
        f"* phase falls, and the step that this couples onto Y, read {STEP_READ * 1e9:g} ns after the edge, is added",
        "* to the lowest 1 to give the threshold. The hold runs from the top phase's 50 % fall until",
        f"* the held copy crosses that threshold. Y's start level is read {SETTLE * 1e9:g} ns after the last edge of",
        "* the precharge, once the extracted wiring has shared out the charge of the top phase's fall.",
        "",
        f"* The top phase is high for its width at {1e-6 / FASTEST_PERIOD:g} MHz with a "
        f"{SHORT_SLOT * 1e9:g} ns short slot, since a",
        "* diode-connected precharge never settles and a longer pulse would overstate the hold.",
        f"* A hold that reaches the end of its {WINDOW * 1e9:g} ns window is printed as {WINDOW * 1e9:g}, "
        "a lower bound.",
    ]
    for cell in bottom:
        key = CONTROL_SLOT[cell.gate.type]
        head += [
            f"* A third copy of {cell.name} holds its control phase on for {control_off[cell.name] * 1e9:g} ns, the "
            f"longest {key.removesuffix('_ns')}",
            f"* in {slots_path.as_posix()}, and off after it. Its hold is taken to the lowest 1, since",
            "* its own control step is already on Y, and is printed for the state with the shortest",
            "* hold. It passes nothing.",
        ]
    head += ["", "Vdd vdd 0 {vdd}"]

    body, measures = [], []
    for cell in cells:
        lines, figures = cell_lines(cell, readers[READERS[cell.gate.type]], control_off.get(cell.name))
        body += lines
        measures += figures
    stop = max(times(cell.gate).stop for cell in cells)
    measures += ["* the row's figure", *shortest_lines("hold_ns", [f"hold_{cell.name}_ns" for cell in cells])]
    measures.append("print hold_ns")
    control = ["", ".control", f"tran {HOLD_STEP * 1e12:g}p {ns(stop)}", *measures, ".endc", ".end"]
    return "\n".join([*head, *body, *control]) + "\n"


def build_deck(config=CONFIG, short_slots=SHORT_SLOTS, root=Path(".")):
    cells, readers = read_cells(config, root)
    slots = None
    if any(not cell.gate.control_at_y for cell in cells):
        slots = read_short_slots(Path(root) / short_slots)
    return deck_text(cells, readers, slots, Path(short_slots))


# Hand check
#
# t = C * integral of dV / I(V) from the threshold to Y's start level. I(V)
# is the leakage out of Y from a DC sweep of the held cell, control phase
# high, top phase low and input at the highest 0, with its reader. C comes
# from the charge that a ramp over the same swing puts on a second copy and
# takes off it again.

HAND_CELL = "fq_inv_t1"
RAMP_PAUSE = 5e-9

# The estimate takes one C for the whole swing, which differs by about 1 %
# between its two halves, and it starts from the level read 1 ns into the
# hold. Both keep it within 1 % of the simulation for fq_inv_t1 at ss and
# 125 C. 5 % leaves room for other sizes and still catches a leakage path or
# a piece of Y that one side misses, each of which is worth more than that.
HAND_TOLERANCE = 0.05


@dataclass
class HandCheck:
    cell: str
    state: str
    start: float
    threshold: float
    simulated: float
    capacitance: float | None = None
    seconds_per_farad: float | None = None
    least_current: float | None = None
    failures: tuple = ()

    @property
    def estimate(self):
        if self.capacitance is None or self.seconds_per_farad is None:
            return None
        return self.capacitance * self.seconds_per_farad


def judge_hand_check(check, charge, seconds_per_farad, least_current, tolerance=HAND_TOLERANCE):
    reasons = []
    swing = check.start - check.threshold
    if not positive(swing):
        reasons.append(f"Y starts at {check.start:.3f} V, not above the threshold {check.threshold:.3f} V")
        return HandCheck(**{**check.__dict__, "failures": tuple(reasons)})
    capacitance = -charge / swing
    if not positive(capacitance):
        reasons.append(f"C of {capacitance * 1e15:.3g} fF is not a positive number")
    if not positive(seconds_per_farad):
        reasons.append(f"integral of dV / I(V) of {seconds_per_farad:.3g} s/F is not a positive number")
    if not positive(least_current):
        reasons.append(f"least leakage over the swing of {least_current * 1e9:.3g} nA is not a positive number")
    if not positive(check.simulated):
        reasons.append(f"simulated hold of {check.simulated * 1e9:.3g} ns is not a positive number")
    elif check.simulated >= WINDOW:
        reasons.append("the simulated hold is the end of its window, a lower bound with nothing to compare")
    checked = HandCheck(
        check.cell, check.state, check.start, check.threshold, check.simulated,
        capacitance, seconds_per_farad, least_current,
    )
    if not reasons:
        error = checked.estimate / check.simulated - 1
        if abs(error) > tolerance:
            reasons.append(
                f"estimate {checked.estimate * 1e9:.1f} ns is {error * 100:+.1f} % off the simulated "
                f"{check.simulated * 1e9:.1f} ns, beyond {tolerance * 100:g} %"
            )
    checked.failures = tuple(reasons)
    return checked


def read_run_figures(log, cell, states):
    log = Path(log)
    if not log.is_file():
        raise HoldError(
            f"run log {log} not found: run `signoff sim signoff/fq.toml hold --corner ss --at temp=125` first"
        )
    text = log.read_text(errors="replace")
    try:
        overall = parse_figures(text, (f"hold_{cell}_ns",), str(log))[f"hold_{cell}_ns"]
        names = [f"hold_{cell}_{state}_ns" for state in states]
        per_state = parse_figures(text, names, str(log))
    except SimulationError as problem:
        raise HoldError(str(problem)) from None
    state = next((s for s in states if per_state[f"hold_{cell}_{s}_ns"] == overall), None)
    if state is None:
        raise HoldError(f"{log}: hold_{cell}_ns = {overall:g} is none of its states' figures")
    try:
        levels = parse_figures(text, (f"start_{cell}_{state}", f"threshold_{cell}_{state}"), str(log))
    except SimulationError as problem:
        raise HoldError(str(problem)) from None
    return HandCheck(cell, state, levels[f"start_{cell}_{state}"], levels[f"threshold_{cell}_{state}"], overall * 1e-9)


def hand_deck(cell, reader, check, corner, extracted):
    gate = cell.gate
    netlists = []
    for name in dict.fromkeys((gate.cell, reader.cell)):
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise HoldError(f"extracted netlist {path} is missing: run `make extract` first")
        netlists.append(f".include {path.resolve()}")
    state = dict(zip(gate.inputs, check.state))
    inputs = []
    body = [
        f"* hand check of the hold of {gate.cell} at {corner.name} {corner.temp:g} C",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {corner.temp:g}",
        *netlists,
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vcontrol control 0 {corner.vdd:g}",
    ]
    for pin in gate.inputs:
        level = input_level(cell, pin, state[pin]).replace("{vdd}", f"{corner.vdd:g}")
        body.append(f"V{pin.lower()} {pin.lower()} 0 {level}")
        inputs.append(pin.lower())
    holding = {gate.control: "control"}
    # The leakage adds to the charge of the rising ramp and takes from that of
    # the falling one, so their difference holds C alone. A rising ramp alone
    # reads C 1 % high at ss and 125 C. Each charge is integrated for 0.5 ns
    # past its ramp, since a read 50 ps past the end misses about 3 % of C.
    up, down = CAP_RAMP, (CAP_RAMP[1] + RAMP_PAUSE, CAP_RAMP[1] + RAMP_PAUSE + CAP_RAMP[1] - CAP_RAMP[0])
    ramp = [(0.0, check.threshold), (up[0], check.threshold), (up[1], check.start), (down[0], check.start),
            (down[1], check.threshold)]
    body += [
        f"Vy y 0 {check.start:g}",
        instance("held", gate, pins(gate, inputs, "y", holding)),
        instance("held_reader", reader, pins(reader, ["y"], "yr", {})),
        waveform("ramp", "ramp", ramp),
        "Vcharge ycharge ramp 0",
        instance("charge", gate, pins(gate, inputs, "ycharge", holding)),
        instance("charge_reader", reader, pins(reader, ["ycharge"], "ycr", {})),
    ]
    measures = [
        f"dc vy {check.threshold:.6g} {check.start + 0.005:.6g} 0.001",
        "let current = -i(vy)",
        "let inverse = 1 / current",
        f"meas dc seconds_per_farad integ inverse from={check.threshold:.6g} to={check.start:.6g}",
        f"meas dc least_current min current from={check.threshold:.6g} to={check.start:.6g}",
        f"tran {STEP:.3e} {down[1] + 1e-9:.6e}",
        f"meas tran charge_up integ i(vcharge) from={up[0] - 0.5e-9:.6e} to={up[1] + 0.5e-9:.6e}",
        f"meas tran charge_down integ i(vcharge) from={down[0] - 0.5e-9:.6e} to={down[1] + 0.5e-9:.6e}",
        "let charge = (charge_up - charge_down) / 2",
        "print charge",
    ]
    text = "\n".join([*body, ".control", *measures, ".endc", ".end", ""])
    return Deck(f"{gate.cell}_{corner.name}", text, ("seconds_per_farad", "least_current", "charge"))


def hand_report(check, corner, log):
    def value(number, scale, digits):
        return "-" if number is None or not math.isfinite(number) else f"{number * scale:.{digits}f}"

    verdict = "; ".join(check.failures) or f"pass, within {HAND_TOLERANCE * 100:g} %"
    rows = [
        ("Y at the start of the hold", value(check.start, 1, 3), "V"),
        ("threshold, lowest 1 and control step", value(check.threshold, 1, 3), "V"),
        ("C from the charge ramp", value(check.capacitance, 1e15, 2), "fF"),
        ("integral of dV / I(V)", value(check.seconds_per_farad, 1e-15 * 1e9, 1), "ns/fF"),
        ("least leakage over the swing", value(check.least_current, 1e9, 2), "nA"),
        ("estimate C x integral", value(check.estimate, 1e9, 1), "ns"),
        ("simulated hold", value(check.simulated, 1e9, 1), "ns"),
    ]
    lines = [
        "# Hand check of the hold bench",
        "",
        f"The hold of {check.cell} in state {check.state} at {corner.name}, {corner.vdd:g} V and {corner.temp:g} C, "
        f"read from {log}, is compared with C x the integral of dV / I(V) from the threshold to Y's start level. "
        "I(V) is the leakage out of Y in a DC sweep of the extracted cell, control phase high and input at its "
        "level, with its reader. C comes from a ramp over the same swing up and back down on a second copy, "
        "whose difference leaves the leakage out.",
        "",
        "| quantity | value | unit |",
        "|---|---|---|",
        *[f"| {name} | {number} | {unit} |" for name, number, unit in rows],
        "",
        f"Result: {verdict}.",
        "",
    ]
    return "\n".join(lines)


def hand_check(log=HAND_LOG, extracted=EXTRACTED, work=HAND_WORK, report=HAND_REPORT, config=CONFIG):
    corner = CORNERS["ss"]
    cells, readers = read_cells(config)
    cell = next((item for item in cells if item.name == HAND_CELL), None)
    if cell is None:
        raise HoldError(f"{HAND_CELL} is not a dynamic cell of {config}")
    check = read_run_figures(log, cell.name, cell.states)
    deck = hand_deck(cell, readers[READERS[cell.gate.type]], check, corner, extracted)
    outcome = run_decks([deck], work, 1)[0]
    if not outcome.ok:
        check.failures = (outcome.error,)
    else:
        figures = outcome.figures
        check = judge_hand_check(check, figures["charge"], figures["seconds_per_farad"], figures["least_current"])
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(hand_report(check, corner, log))
    return check


# Command line

def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="python -m flank_quad.hold")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--short-slots", type=Path, default=SHORT_SLOTS)
    parser.add_argument("--out", type=Path, default=DECK)
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", action="store_true", help="fail when the committed deck differs from a fresh one")
    action.add_argument("--hand-check", action="store_true", help="compare one simulated hold with C x dV / I(V)")
    parser.add_argument("--log", type=Path, default=HAND_LOG, help="run log of the hold bench at ss and 125 C")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--work", type=Path, default=HAND_WORK)
    parser.add_argument("--report", type=Path, default=HAND_REPORT)
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse_arguments(arguments)
    try:
        if options.hand_check:
            check = hand_check(options.log, options.extracted, options.work, options.report, options.config)
            print(f"{options.report}: {'; '.join(check.failures) or 'pass'}")
            return 1 if check.failures else 0
        text = build_deck(options.config, options.short_slots)
    except HoldError as problem:
        print(f"hold: {problem}", file=sys.stderr)
        return 1
    if options.check:
        if not options.out.is_file() or options.out.read_text() != text:
            print(f"hold: {options.out} differs from a fresh deck, run python -m flank_quad.hold", file=sys.stderr)
            return 1
        print(f"{options.out} is up to date")
        return 0
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
