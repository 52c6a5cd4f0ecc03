import argparse
import json
import math
import os
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .logic import (Description, LogicError, description_path, evaluate, input_states, read_description, side_states,
                    static_arcs, with_port_order)
from .netlist import NetlistError, read_cell
from .ngspice import KIT, Deck, SimulationError, run_decks
from .waves import WaveError, read_wave

CONFIG = Path("signoff/fq.toml")

# Table axes. Phase pins are driven by the CS cell's drivers, data pins by
# other dynamic gates, whose edges are much slower.
CLOCK_SLEWS = (0.05, 0.15, 0.5)
DATA_SLEWS = (0.1, 0.4, 1.6)
LOADS = (1.0, 3.0, 8.0)

# A straight ramp's 20 to 80 % slew is 0.6 of its full length
RAMP_SHARE = 0.6
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# The other edges of a sequence use the smallest slew of their pin's axis.
# The measured edge is moved later by one ramp so that it follows any pin
# that switches in the same vector.
WINDOW_LEAD = 0.25
MAX_STEP = 0.2

# A tight truncation-error tolerance: with the default trtol the slow tail of a
# precharge edge comes out about 10 % short in slew.
SIMULATOR_OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Constraint searches. The output carries the middle load, about one receiver
# and its wiring: at 1 fF and ss -40 C the closing phase edge alone takes a
# held 1 below the lowest 1.
SEARCH_ROUNDS = 14
CONSTRAINT_LOAD = LOADS[1]

# The constraint bench has slots of its own, shorter than the vector step, so
# that a held 1 at 125 C is not also a test of the hold row.
CONSTRAINT_SLOT = 20.0
LEAST_EXCURSION = 0.05

# Static outputs swing rail to rail, so an edge that ends further than this
# share of the supply from its rail has not settled within the run.
SETTLED_SHARE = 0.05

# Bias pins
BIAS_TOLERANCE = 1e-6
SMALL_SIGNAL_HZ = 1e6


class CharacteriseError(RuntimeError):
    pass


# Configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def models(self):
        return f"mos_{self.process}"


@dataclass
class CellSetup:
    name: str
    precharge: str
    levels: dict
    step: float
    vectors: list
    start: dict = field(default_factory=dict)


def _load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"configuration not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def read_config(path=CONFIG, root=None, logic_dir=None):
    """Corners and dynamic cells of the sign-off configuration, with its include merged in.

    A library cell without a [[cell]] entry, or whose entry has no precharge,
    is a static cell when logic_dir (by default the cells folder beside
    signoff/) holds its logic description; static_cells reads those.
    """
    path = Path(path)
    root = Path(root) if root else path.resolve().parents[1]
    logic_dir = Path(logic_dir) if logic_dir else root / "cells"
    table = _load_toml(path)
    tables = [table]
    if "include" in table:
        tables.insert(0, _load_toml(root / table["include"]))

    corners = {}
    for each in tables:
        for entry in each.get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
    parsed = []
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: corner {name} has no {', '.join(missing)}")
        parsed.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))

    cells = {}
    for entry in table.get("cell", []):
        name = entry.get("name")
        if "precharge" not in entry and description_path(logic_dir, name).is_file():
            continue
        for key in ("precharge", "levels", "vectors", "step_ns"):
            if key not in entry:
                raise CharacteriseError(f"{path}: cell {name} has no {key}")
        cells[name] = CellSetup(
            name,
            entry["precharge"],
            {pin: tuple(float(v) for v in pair) for pin, pair in entry["levels"].items()},
            float(entry["step_ns"]),
            [parse_vector(text, name) for text in entry["vectors"]],
            dict(entry.get("start", {})),
        )
    library = table.get("library", {}).get("cells", [])
    for name in library:
        if name in cells:
            continue
        if not description_path(logic_dir, name).is_file():
            raise CharacteriseError(f"{path}: cell {name} of the library has no [[cell]] entry "
                                    f"and no logic description at {description_path(logic_dir, name)}")
    return parsed, [cells[name] for name in library if name in cells]


def library_cells(path=CONFIG):
    return list(_load_toml(path).get("library", {}).get("cells", []))


def static_cells(path, logic_dir):
    """Logic descriptions of the library cells whose [[cell]] entry, if any, has no precharge, in library order."""
    table = _load_toml(path)
    dynamic = {entry.get("name") for entry in table.get("cell", []) if "precharge" in entry}
    found = []
    for name in table.get("library", {}).get("cells", []):
        if name in dynamic:
            continue
        try:
            found.append(read_description(description_path(logic_dir, name), name))
        except LogicError as problem:
            raise CharacteriseError(str(problem)) from None
    return found


def check_signoff_bias(path, descriptions, swing):
    """The bias that signoff's own [[cell]] entry gives a static cell must be the level we hold the pin at.

    Signoff takes a bias as a typed voltage or an expression of the corner's
    parameters, so only a plain number can be compared, and anything else fails.
    A cell without a bias in signoff's entry is left to signoff, which then
    drives the pin as a signal, but a bias table there must name every pin
    that we hold.
    """
    entries = {entry.get("name"): entry for entry in _load_toml(path).get("cell", []) if "precharge" not in entry}
    for description in descriptions:
        stated = entries.get(description.name, {}).get("bias")
        if stated is None:
            continue
        if not isinstance(stated, dict):
            raise CharacteriseError(f"{path}: bias of {description.name} is not a table of pins")
        try:
            held = description.bias_levels(swing)
        except LogicError as problem:
            raise CharacteriseError(str(problem)) from None
        unstated = [pin for pin in held if pin not in stated]
        if unstated:
            raise CharacteriseError(f"{path}: signoff's bias of {description.name} leaves out {', '.join(unstated)}, "
                                    "which the logic description holds")
        for pin, text in stated.items():
            if pin not in held:
                raise CharacteriseError(f"{path}: signoff holds {description.name} pin {pin} at {text!r}, "
                                        "and its logic description gives it no bias")
            try:
                volts = float(text)
            except (TypeError, ValueError):
                raise CharacteriseError(f"{path}: signoff holds {description.name} pin {pin} at {text!r}, "
                                        f"which is no number to compare with the {description.bias[pin]} "
                                        f"of {held[pin]:g} V") from None
            if abs(volts - held[pin]) > BIAS_TOLERANCE:
                raise CharacteriseError(f"{path}: signoff holds {description.name} pin {pin} at {volts:.7g} V, "
                                        f"and the characteriser at the {description.bias[pin]} of {held[pin]:g} V")


def parse_vector(text, cell="?"):
    words = text.split()
    judged = True
    if words and words[0] == "?":
        judged = False
        words = words[1:]
    values = {}
    for word in words:
        match = re.fullmatch(r"(\w+)=([01])", word)
        if not match:
            raise CharacteriseError(f"cell {cell}: cannot read vector {text!r}")
        values[match.group(1)] = int(match.group(2))
    return judged, values


# Gate structure

@dataclass(frozen=True)
class Gate:
    name: str
    top: str
    control: str
    inputs: tuple
    control_at_output: bool
    ports: tuple

    @property
    def pins(self):
        return self.inputs + (self.top, self.control)

    def evaluate(self, state, stored):
        if state[self.top]:
            return 1
        if state[self.control] and all(state[pin] for pin in self.inputs):
            return 0
        return stored


def read_gate(netlist_path, precharge, name=None):
    cell = read_cell(netlist_path, name)
    devices = cell.devices
    diode = [d for d in devices if d.gate == d.drain == precharge and d.source == "Y"]
    if len(diode) != 1:
        raise CharacteriseError(f"{cell.name}: no precharge device from {precharge} to Y")
    phases = [p for p in cell.ports if re.fullmatch(r"P[1-4]", p)]
    controls = [d for d in devices if d.gate in phases and d.gate != precharge]
    if len(controls) != 1:
        raise CharacteriseError(f"{cell.name}: expected one control device, found {len(controls)}")
    control = controls[0]
    inputs = tuple(p for p in cell.ports if p not in phases and p not in ("Y", "VDD", "VSS"))
    if not inputs:
        raise CharacteriseError(f"{cell.name}: no logic input")
    at_output = "Y" in (control.drain, control.source)
    return Gate(cell.name, precharge, control.gate, inputs, at_output, tuple(cell.ports))


# Arcs and the sequences that show them

@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str
    output: str
    kind: str

    @property
    def key(self):
        return f"{self.pin}-Y/{self.output}"


def gate_arcs(gate):
    arcs = [
        Arc(gate.top, "rise", "rise", "preset"),
        Arc(gate.top, "fall", "fall", "falling_edge"),
        Arc(gate.control, "rise", "fall", "rising_edge"),
    ]
    arcs += [Arc(pin, "rise", "fall", "combinational") for pin in gate.inputs]
    return arcs


@dataclass(frozen=True)
class Sequence:
    states: tuple
    index: int
    origin: str

    @property
    def side(self):
        before = self.states[self.index - 1]
        return " ".join(f"{pin}={before[pin]}" for pin in sorted(before))


def walk(gate, vectors):
    """States after each vector and the stored output, inputs starting at 0."""
    state = {pin: 0 for pin in gate.pins}
    states, outputs, stored = [], [], 0
    for _, values in vectors:
        for pin in values:
            if pin not in state:
                raise CharacteriseError(f"{gate.name}: vector names unknown pin {pin}")
        state = dict(state, **values)
        stored = gate.evaluate(state, stored)
        states.append(state)
        outputs.append(stored)
    return states, outputs


def vector_cases(gate, vectors, arc):
    """Vectors at which the arc's pin moves the output, judged after the other pins of the vector.

    The measured edge follows the other edges of its vector, so a precharge
    vector that also raises the control phase first lets the gate evaluate.
    """
    states, outputs = walk(gate, vectors)
    cases = []
    for k in range(1, len(states)):
        before, after = states[k - 1], states[k]
        if before[arc.pin] == after[arc.pin]:
            continue
        if (after[arc.pin] == 1) != (arc.edge == "rise"):
            continue
        others_first = dict(after, **{arc.pin: before[arc.pin]})
        between = gate.evaluate(others_first, outputs[k - 1])
        if between == outputs[k] or (outputs[k] == 1) != (arc.output == "rise"):
            continue
        cases.append(Sequence(tuple(states[: k + 1]), k, "vectors"))
    return cases


def toggle_states(gate, vectors, pin):
    """Side states in which the vectors move a pin, or every side state if they never do."""
    states, _ = walk(gate, vectors)
    others = [p for p in gate.pins if p != pin]
    seen = []
    for before, after in zip(states, states[1:]):
        if before[pin] != after[pin]:
            side = {p: before[p] for p in others}
            if side not in seen:
                seen.append(side)
    if seen:
        return seen
    return [{p: (code >> n) & 1 for n, p in enumerate(others)} for code in range(2 ** len(others))]


def generated_case(gate, arc):
    """A short sequence for an arc that the configured vectors do not show."""
    high = {pin: 1 for pin in gate.inputs}
    precharge = {gate.top: 1, gate.control: 1 if gate.control_at_output else 0}
    steps = []
    if arc.kind == "combinational":
        others = dict(high, **{arc.pin: 0})
        steps = [dict(precharge, **others), {gate.top: 0}]
        if not gate.control_at_output:
            steps.append({gate.control: 1})
        steps.append({arc.pin: 1})
    elif arc.kind == "rising_edge":
        if gate.control_at_output:
            steps = [dict(precharge, **{p: 0 for p in gate.inputs}), {gate.top: 0}, {gate.control: 0}, high, {gate.control: 1}]
        else:
            steps = [dict(precharge, **high), {gate.top: 0}, {gate.control: 1}]
    elif arc.kind == "falling_edge":
        steps = [dict(precharge, **high)]
        if not gate.control_at_output:
            steps.append({gate.control: 1})
        steps.append({gate.top: 0})
    elif arc.kind == "preset":
        steps = [dict(precharge, **high), {gate.top: 0}]
        if not gate.control_at_output:
            steps += [{gate.control: 1}, {gate.control: 0}]
        else:
            steps += [{gate.control: 0}]
        steps.append({gate.top: 1, gate.control: 1} if gate.control_at_output else {gate.top: 1})
    vectors = [(True, values) for values in steps]
    cases = vector_cases(gate, vectors, arc)
    if not cases:
        raise CharacteriseError(f"{gate.name}: no sequence shows {arc.key}")
    return [Sequence(cases[-1].states, cases[-1].index, "generated")]


def arc_cases(gate, setup, arc):
    return vector_cases(gate, setup.vectors, arc) or generated_case(gate, arc)


# Stimulus

def pin_swing(setup, corner, pin):
    if pin in setup.levels:
        return setup.levels[pin]
    return (0.0, corner.vdd)


def axis_for(gate, pin):
    return CLOCK_SLEWS if pin in (gate.top, gate.control) else DATA_SLEWS


def ramp_of(slew):
    return slew / RAMP_SHARE


def pwl_points(gate, setup, corner, states, pin, measured=None):
    """Piecewise-linear source of one pin over a sequence of states, times in ns."""
    low, high = pin_swing(setup, corner, pin)
    level = lambda bit: high if bit else low
    base = ramp_of(axis_for(gate, pin)[0])
    points = [(0.0, level(states[0][pin]))]
    for k in range(1, len(states)):
        if states[k][pin] == states[k - 1][pin]:
            continue
        centre = k * setup.step
        ramp = base
        if measured is not None and measured[0] == k and measured[1] == pin:
            ramp = ramp_of(measured[2])
            centre += ramp
        points.append((centre - ramp / 2, level(states[k - 1][pin])))
        points.append((centre + ramp / 2, level(states[k][pin])))
    return points


def edge_times(setup, index, slew):
    ramp = ramp_of(slew)
    start = index * setup.step + ramp / 2
    return start, start + ramp


def format_pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def deck_header(corner, netlist, title):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise CharacteriseError(f"the kit's model library is missing at {models}")
    return [
        f"* {title}",
        f".lib {models} {corner.models}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
    ]


def instance(gate):
    return "xdut " + " ".join(p.lower() for p in gate.ports) + f" {gate.name}"


def circuit(name, gate, setup, corner, netlist, points_of, load):
    """The cell with its supplies, a source on every pin, the load and the start values."""
    lines = deck_header(corner, netlist, f"{name} at {corner.name}")
    lines += [instance(gate), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in gate.pins:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({format_pwl(points_of(pin))})")
    lines.append(f"cload y 0 {load:g}f")
    for net, value in setup.start.items():
        lines.append(f".ic v({net.lower()})={float(value):g}")
    lines.append(SIMULATOR_OPTIONS)
    return lines


def transient_deck(name, gate, setup, corner, netlist, states, load, measured, stop, save_from):
    lines = circuit(name, gate, setup, corner, netlist,
                    lambda pin: pwl_points(gate, setup, corner, states, pin, measured), load)
    columns = ["v(y)"] + [f"v({p.lower()})" for p in gate.pins] + ["i(vvdd)", "i(vvss)"] + [f"i(v{p.lower()})" for p in gate.pins]
    lines += [
        ".control",
        "set wr_singlescale",
        # wrdata keeps six digits by default, which repeats time points past 1 us
        "set numdgt=12",
        "set wr_vecnames",
        f"tran 1p {stop:.6g}n {save_from:.6g}n {MAX_STEP:g}n",
        f"wrdata wave.txt {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    return Deck(name, "\n".join(lines) + "\n", ())


# Waveform measurement

def value_at(times, values, t):
    if t <= times[0]:
        return values[0]
    for i in range(1, len(times)):
        if times[i] >= t:
            share = (t - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def crossing(times, values, level, rising, after):
    for i in range(1, len(times)):
        if times[i] < after:
            continue
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            return times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
    return None


def edge_figures(times, vin, vout, in_level, in_rising, out_rising, edge_start, window_end):
    """Delay and slew of one output edge, on the output's own excursion in the window."""
    start = value_at(times, vout, edge_start)
    end = value_at(times, vout, window_end)
    excursion = end - start
    if abs(excursion) < LEAST_EXCURSION or (excursion > 0) != out_rising:
        raise CharacteriseError(
            f"output moved from {start:.3f} V to {end:.3f} V, not a {'rising' if out_rising else 'falling'} edge")
    t_in = crossing(times, vin, in_level, in_rising, edge_start - 1e-12)
    if t_in is None:
        raise CharacteriseError("input never crosses its threshold")
    marks = {}
    for share in (SLEW_LOW, DELAY_SHARE, SLEW_HIGH):
        t = crossing(times, vout, start + share * excursion, out_rising, edge_start - 1e-12)
        if t is None:
            raise CharacteriseError(f"output never crosses {share:.0%} of its excursion")
        marks[share] = t
    return marks[DELAY_SHARE] - t_in, abs(marks[SLEW_HIGH] - marks[SLEW_LOW])


def integral(times, values, t0, t1):
    total = 0.0
    for i in range(1, len(times)):
        a, b = max(times[i - 1], t0), min(times[i], t1)
        if b <= a:
            continue
        va = value_at(times, values, a)
        vb = value_at(times, values, b)
        total += (va + vb) / 2 * (b - a)
    return total


def slowest(cases):
    """The case with the largest delay; its slew goes with it."""
    if not cases:
        raise CharacteriseError("no case to choose from")
    return max(cases, key=lambda case: case["delay"])


# Arc runs

def arc_decks(gate, setup, corner, netlist, arc, prefix):
    decks, plan = [], []
    axis = axis_for(gate, arc.pin)
    for c, case in enumerate(arc_cases(gate, setup, arc)):
        for i, slew in enumerate(axis):
            for j, load in enumerate(LOADS):
                name = f"{prefix}.{arc.pin.lower()}_{arc.output}.c{c}.s{i}.l{j}"
                edge_start, edge_end = edge_times(setup, case.index, slew)
                stop = case.index * setup.step + setup.step + 2 * ramp_of(slew)
                save_from = max(0.0, case.index * setup.step - WINDOW_LEAD)
                deck = transient_deck(name, gate, setup, corner, netlist, case.states, load,
                                      (case.index, arc.pin, slew), stop, save_from)
                decks.append(deck)
                plan.append((arc, c, case, i, j, edge_start, stop))
    return decks, plan


def measure_arc(folder, gate, setup, corner, arc, edge_start, stop):
    wave = read_wave(Path(folder) / "wave.txt", stop * 1e-9, MAX_STEP * 1e-9)
    times = [t * 1e9 for t in wave["time"]]
    pin = arc.pin.lower()
    low, high = pin_swing(setup, corner, arc.pin)
    delay, slew = edge_figures(times, wave[f"v({pin})"], wave["v(y)"], (low + high) / 2,
                               arc.edge == "rise", arc.output == "rise", edge_start, stop)
    begin = max(times[0], edge_start - WINDOW_LEAD)
    supply = -corner.vdd * integral(times, wave["i(vvdd)"], begin, stop) * 1e-9
    leakage = -corner.vdd * wave["i(vvdd)"][-1] * (stop - begin) * 1e-9
    phases = 0.0
    for each in gate.pins:
        name = each.lower()
        power = [-v * i for v, i in zip(wave[f"v({name})"], wave[f"i(v{name})"])]
        phases += integral(times, power, begin, stop) * 1e-9
    return {"delay": delay, "slew": slew, "energy": supply - leakage, "pin_energy": phases}


# Capacitance and pin energy

def capacitance_decks(gate, setup, corner, netlist, prefix):
    decks, plan = [], []
    for pin in gate.pins:
        for code, side in enumerate(toggle_states(gate, setup.vectors, pin)):
            states = (dict(side, **{pin: 0}), dict(side, **{pin: 1}), dict(side, **{pin: 0}))
            name = f"{prefix}.cap_{pin.lower()}.{code}"
            stop = 3 * setup.step
            deck = transient_deck(name, gate, setup, corner, netlist, states, LOADS[0], None, stop, 0.0)
            decks.append(deck)
            plan.append((pin, side))
    return decks, plan


def measure_capacitance(folder, gate, setup, corner, pin):
    wave = read_wave(Path(folder) / "wave.txt")
    times = [t * 1e9 for t in wave["time"]]
    low, high = pin_swing(setup, corner, pin)
    current = wave[f"i(v{pin.lower()})"]
    swing = high - low
    step = setup.step
    rise = -integral(times, current, step / 2, 3 * step / 2) * 1e-9 / swing
    fall = integral(times, current, 3 * step / 2, 5 * step / 2) * 1e-9 / swing
    supply = [-corner.vdd * i for i in wave["i(vvdd)"]]
    leak = supply[-1]
    rise_energy = (integral(times, supply, step / 2, 3 * step / 2) - leak * step) * 1e-9
    fall_energy = (integral(times, supply, 3 * step / 2, 5 * step / 2) - leak * step) * 1e-9
    return {"rise": rise, "fall": fall, "rise_energy": rise_energy, "fall_energy": fall_energy}


# Leakage

def leakage_states(gate):
    """Three states in which the output is driven, so that it does not float."""
    low = {p: 0 for p in gate.inputs}
    high = {p: 1 for p in gate.inputs}
    precharge = {gate.top: 1, gate.control: 1 if gate.control_at_output else 0}
    evaluate = {gate.top: 0, gate.control: 1}
    return [dict(precharge, **low), dict(precharge, **high), dict(evaluate, **high)]


def leakage_deck(name, gate, setup, corner, netlist, state):
    lines = deck_header(corner, netlist, f"{name} at {corner.name}")
    lines += [instance(gate), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in gate.pins:
        low, high = pin_swing(setup, corner, pin)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {high if state[pin] else low:g}")
    sources = ["vvdd", "vvss"] + [f"v{p.lower()}" for p in gate.pins]
    nodes = {"vvdd": "vdd", "vvss": "vss"}
    nodes.update({f"v{p.lower()}": p.lower() for p in gate.pins})
    terms = " + ".join(f"(-v({nodes[s]})*i({s}))" for s in sources)
    lines += [
        ".control",
        "op",
        f"let total = {terms}",
        "print total",
        ".endc",
        ".end",
    ]
    return Deck(name, "\n".join(lines) + "\n", ("total",))


def when_of(gate, state):
    return " & ".join(p if state[p] else f"!{p}" for p in gate.pins)


# Constraints

@dataclass
class Search:
    """Bisection for the least offset that passes; pass must be monotonic in the offset."""
    low: float
    high: float
    rounds: int = SEARCH_ROUNDS
    done: int = 0
    last_held: float | None = None

    @property
    def probe(self):
        return (self.low + self.high) / 2

    def record(self, passed):
        if passed:
            self.high = self.probe
        else:
            self.low = self.probe
        self.done += 1

    @property
    def finished(self):
        return self.done >= self.rounds

    @property
    def result(self):
        return self.high


@dataclass(frozen=True)
class Constraint:
    pin: str
    kind: str
    related: str
    sense: str
    data_edge: str
    wants: str


def gate_constraints(gate):
    """Setup to the closing edge, setup of a falling input to the opening edge, and hold.

    In types 1 and 3 the control device at Y cuts the output off when the
    evaluate closes, so the hold is taken to that edge. In types 2 and 4 the
    logic block still hangs from Y after the evaluate, and an input that rises
    then shares the output's charge with the discharged nodes below it, so
    the hold is taken to the next precharge, when the output is no longer read.
    """
    opening_kind = "non_seq_setup_falling" if gate.control_at_output else "non_seq_setup_rising"
    opening_pin = gate.top if gate.control_at_output else gate.control
    if gate.control_at_output:
        hold_kind, hold_pin = "hold_falling", gate.control
    else:
        hold_kind, hold_pin = "hold_rising", gate.top
    found = []
    for pin in gate.inputs:
        found += [
            Constraint(pin, "setup_falling", gate.control, "rise_constraint", "rise", "low"),
            Constraint(pin, hold_kind, hold_pin, "rise_constraint", "rise", "high"),
            Constraint(pin, hold_kind, hold_pin, "fall_constraint", "fall", "low"),
            Constraint(pin, opening_kind, opening_pin, "fall_constraint", "fall", "high"),
        ]
    return found


def constraint_timeline(gate, setup, constraint, offset):
    """States and explicit pin times for one trial of a constraint, times in ns."""
    step = CONSTRAINT_SLOT
    others = {p: 1 for p in gate.inputs if p != constraint.pin}
    opening = 2 * step
    closing = 3 * step
    events = {p: [] for p in gate.pins}
    first = dict(others)
    first[gate.top] = 1
    first[gate.control] = 1 if gate.control_at_output else 0
    first[constraint.pin] = 0 if constraint.data_edge == "rise" else 1

    # precharge until the opening edge, then evaluate for one step
    if gate.control_at_output:
        events[gate.top].append((opening, 0))
        events[gate.control].append((closing, 0))
    else:
        events[gate.top].append((opening - step / 2, 0))
        events[gate.control].append((opening, 1))
        events[gate.control].append((closing, 0))

    # the output is read just before the next precharge, or at the end
    sample = closing + step
    if constraint.kind.startswith("setup"):
        moment = closing - offset
    elif constraint.kind == "hold_rising":
        precharge = closing + step / 2
        events[gate.top].append((precharge, 1))
        moment = precharge + offset
        sample = precharge - ramp_of(axis_for(gate, gate.top)[0]) / 2
    elif constraint.kind.startswith("hold"):
        moment = closing + offset
    else:
        moment = opening - offset
    events[constraint.pin].append((moment, 1 if constraint.data_edge == "rise" else 0))
    return first, events, sample, closing + step


def event_points(gate, setup, corner, pin, first, events):
    low, high = pin_swing(setup, corner, pin)
    ramp = ramp_of(axis_for(gate, pin)[0])
    value = high if first[pin] else low
    points = [(0.0, value)]
    for moment, bit in sorted(events[pin]):
        target = high if bit else low
        start = max(moment - ramp / 2, points[-1][0] + 1e-3)
        points.append((start, value))
        points.append((start + ramp, target))
        value = target
    return points


def constraint_deck(name, gate, setup, corner, netlist, constraint, offset):
    first, events, sample, stop = constraint_timeline(gate, setup, constraint, offset)
    lines = circuit(name, gate, setup, corner, netlist,
                    lambda pin: event_points(gate, setup, corner, pin, first, events), CONSTRAINT_LOAD)
    lines += [
        ".control",
        f"tran 1p {stop:.6g}n 0 {MAX_STEP:g}n",
        f"meas tran held find v(y) at={min(sample, stop - MAX_STEP):.6g}n",
        ".endc",
        ".end",
    ]
    return Deck(name, "\n".join(lines) + "\n", ("held",))


def constraint_passes(constraint, held, swing):
    highest_0, lowest_1 = swing
    if constraint.wants == "low":
        return held <= highest_0
    return held >= lowest_1


# Characterisation of one corner

@dataclass
class CellResult:
    gate: Gate
    area: float
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    pin_energy: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"LEF not found: {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE statement")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def run_all(decks, workdir, workers):
    outcomes = run_decks(decks, workdir, workers)
    failed = [o for o in outcomes if not o.ok]
    if failed:
        raise CharacteriseError(f"{len(failed)} of {len(decks)} ngspice runs failed, first: {failed[0].error}")
    return outcomes


def characterise_corner(corner, setups, netlist_dir, lef_dir, schematic_dir, workdir, workers, swing):
    results = {}
    decks, jobs = [], []
    for setup in setups:
        netlist = Path(netlist_dir) / f"{setup.name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"extracted netlist not found: {netlist}")
        # The extracted devices sit on resistor taps, so the gate is read from the schematic
        # and only the port order from the extracted netlist.
        schematic = read_gate(Path(schematic_dir) / setup.name / f"{setup.name}.spice", setup.precharge, setup.name)
        ports = tuple(read_cell(netlist, setup.name).ports)
        if sorted(ports) != sorted(schematic.ports):
            raise CharacteriseError(f"{setup.name}: extracted ports {ports} differ from the schematic's {schematic.ports}")
        gate = Gate(schematic.name, schematic.top, schematic.control, schematic.inputs, schematic.control_at_output, ports)
        result = results[setup.name] = CellResult(gate, lef_area(Path(lef_dir) / f"{setup.name}.lef"))
        prefix = f"{corner.name}.{setup.name}"
        for arc in gate_arcs(gate):
            arc_decks_, plan = arc_decks(gate, setup, corner, netlist, arc, prefix)
            decks += arc_decks_
            jobs += [("arc", setup, result, entry) for entry in plan]
        cap_decks, plan = capacitance_decks(gate, setup, corner, netlist, prefix)
        decks += cap_decks
        jobs += [("cap", setup, result, entry) for entry in plan]
        for n, state in enumerate(leakage_states(gate)):
            decks.append(leakage_deck(f"{prefix}.leak{n}", gate, setup, corner, netlist, state))
            jobs.append(("leak", setup, result, state))

    outcomes = run_all(decks, workdir, workers)
    collected = {}
    for outcome, (kind, setup, result, entry) in zip(outcomes, jobs):
        gate = result.gate
        if kind == "arc":
            arc, c, case, i, j, edge_start, stop = entry
            try:
                figures = measure_arc(outcome.folder, gate, setup, corner, arc, edge_start, stop)
            except (CharacteriseError, WaveError) as problem:
                raise CharacteriseError(f"{outcome.name}: {problem}") from None
            collected.setdefault((setup.name, arc), {}).setdefault((i, j), []).append(dict(figures, case=case.side, origin=case.origin))
        elif kind == "cap":
            pin, side = entry
            figures = measure_capacitance(outcome.folder, gate, setup, corner, pin)
            result.capacitance.setdefault(pin, []).extend([figures["rise"], figures["fall"]])
            result.pin_energy.setdefault(pin, []).append(figures)
        else:
            result.leakage.append((when_of(gate, entry), outcome.figures["total"] * 1e12))

    for (name, arc), grid in collected.items():
        table = {}
        for (i, j), cases in grid.items():
            table[(i, j)] = slowest(cases)
        results[name].arcs[arc] = table

    # constraints, every search one bisection round at a time
    searches = []
    for setup in setups:
        result = results[setup.name]
        netlist = Path(netlist_dir) / f"{setup.name}.spice"
        for constraint in gate_constraints(result.gate):
            searches.append((setup, result, netlist, constraint, Search(-CONSTRAINT_SLOT / 2, CONSTRAINT_SLOT)))
    for round_number in range(SEARCH_ROUNDS):
        decks = []
        for n, (setup, result, netlist, constraint, search) in enumerate(searches):
            name = f"{corner.name}.{setup.name}.con{n}.r{round_number}"
            decks.append(constraint_deck(name, result.gate, setup, corner, netlist, constraint, search.probe))
        for outcome, (setup, result, netlist, constraint, search) in zip(run_all(decks, workdir, workers), searches):
            search.record(constraint_passes(constraint, outcome.figures["held"], swing))
            search.last_held = outcome.figures["held"]
    for setup, result, netlist, constraint, search in searches:
        if search.result >= CONSTRAINT_SLOT - 1e-9:
            raise CharacteriseError(f"{setup.name}: {constraint.kind} {constraint.sense} of {constraint.pin} does not pass "
                                    f"within one slot (output held at {search.last_held:.3f} V)")
        result.constraints[constraint] = search.result
    return results


# Static cells
#
# Every output carries the arc's table load, as the phase lines of a slice
# all carry about the same load. In fq_cs_x1 the non-overlap feedback makes
# P2 rise only after P4 has fallen, so an unloaded neighbour would make the
# tables too fast for the cell in use.

@dataclass
class StaticResult:
    description: Description
    area: float
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    pin_energy: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    bias: dict = field(default_factory=dict)


def static_template(description):
    return f"{description.name}_edge"


def static_instance(description, ports):
    return "xdut " + " ".join(p.lower() for p in ports) + f" {description.name}"


def edge_points(corner, before, after, start, ramp):
    level = lambda bit: corner.vdd if bit else 0.0
    if before == after:
        return [(0.0, level(before))]
    return [(0.0, level(before)), (start, level(before)), (start + ramp, level(after))]


def output_nodesets(description, corner, state):
    """The settled outputs as a start for the operating point.

    From all nodes at zero, ngspice's gmin stepping fails on the NOR pair of
    fq_cs_x1 at ss 125 C and only source stepping finds the single steady state.
    """
    values = " ".join(f"v({output.lower()})={corner.vdd if evaluate(tree, state) else 0.0:g}"
                      for output, tree in description.functions.items())
    return f".nodeset {values}"


def bias_sources(description, bias, small_signal=False):
    """A DC source on each bias pin, at the volts given for it."""
    bias = bias or {}
    missing = [pin for pin in description.bias if pin not in bias]
    if missing:
        raise CharacteriseError(f"{description.name}: no voltage given for the bias pin {', '.join(missing)}")
    extra = " ac 1" if small_signal else ""
    return [f"v{pin.lower()} {pin.lower()} 0 dc {bias[pin]:g}{extra}" for pin in description.bias]


def static_circuit(name, description, ports, corner, netlist, points, load, bias=None):
    lines = deck_header(corner, netlist, f"{name} at {corner.name}")
    lines += [static_instance(description, ports), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in description.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({format_pwl(points[pin])})")
    lines += bias_sources(description, bias)
    for output in description.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {load:g}f")
    start = {pin: int(points[pin][0][1] > corner.vdd / 2) for pin in description.inputs}
    lines.append(output_nodesets(description, corner, start))
    lines.append(SIMULATOR_OPTIONS)
    return lines


def static_transient(name, description, ports, corner, netlist, points, load, stop, save_from, bias=None):
    lines = static_circuit(name, description, ports, corner, netlist, points, load, bias)
    pins = description.inputs + description.outputs
    columns = [f"v({p.lower()})" for p in pins] + ["i(vvdd)"] + [f"i(v{p.lower()})" for p in description.inputs]
    lines += [
        ".control",
        "set wr_singlescale",
        # wrdata keeps six digits by default, which repeats time points past 1 us
        "set numdgt=12",
        "set wr_vecnames",
        f"tran 1p {stop:.6g}n {save_from:.6g}n {MAX_STEP:g}n",
        f"wrdata wave.txt {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    return Deck(name, "\n".join(lines) + "\n", ())


def switching_outputs(description, before, after):
    """Outputs that the functions move between two input states, with the edge of each."""
    moved = {}
    for output, tree in description.functions.items():
        old, new = evaluate(tree, before), evaluate(tree, after)
        if old != new:
            moved[output] = "rise" if new else "fall"
    return moved


def static_edge_runs(description):
    """Each input edge in each side state that moves at least one output."""
    runs = []
    for pin in description.inputs:
        for code, side in enumerate(side_states(description.inputs, pin)):
            for edge in ("rise", "fall"):
                before = dict(side, **{pin: 0 if edge == "rise" else 1})
                after = dict(side, **{pin: 1 if edge == "rise" else 0})
                moved = switching_outputs(description, before, after)
                if moved:
                    runs.append((pin, edge, code, side, before, after, moved))
    return runs


def static_arc_decks(description, ports, corner, netlist, prefix, bias=None):
    decks, plan = [], []
    step = description.step
    for pin, edge, code, side, before, after, moved in static_edge_runs(description):
        for i, slew in enumerate(description.slews):
            for j, load in enumerate(description.loads):
                name = f"{prefix}.{pin.lower()}_{edge}.c{code}.s{i}.l{j}"
                points = {p: edge_points(corner, before[p], after[p], step, ramp_of(slew)) for p in description.inputs}
                stop = 2 * step
                decks.append(static_transient(name, description, ports, corner, netlist, points, load,
                                              stop, step - WINDOW_LEAD, bias))
                plan.append((pin, edge, side, moved, i, j, stop))
    return decks, plan


def require_settled(description, corner, output, output_edge, value, moment):
    rail = corner.vdd if output_edge == "rise" else 0.0
    if abs(value - rail) > SETTLED_SHARE * corner.vdd:
        raise CharacteriseError(f"{output} is at {value:.3f} V at {moment:g} ns, short of its rail at {rail:g} V, "
                                f"so step_ns of {description.step:g} is too short for it to settle")


def measure_static_edge(folder, description, corner, pin, edge, moved, stop):
    wave = read_wave(Path(folder) / "wave.txt", stop * 1e-9, MAX_STEP * 1e-9)
    times = [t * 1e9 for t in wave["time"]]
    figures = {}
    for output, output_edge in moved.items():
        values = wave[f"v({output.lower()})"]
        require_settled(description, corner, output, output_edge, values[-1], stop)
        try:
            delay, slew = edge_figures(times, wave[f"v({pin.lower()})"], values, corner.vdd / 2,
                                       edge == "rise", output_edge == "rise", description.step, stop)
        except CharacteriseError as problem:
            raise CharacteriseError(f"{output}: {problem}") from None
        figures[output] = {"delay": delay, "slew": slew}
    return figures


def static_capacitance_decks(description, ports, corner, netlist, prefix, bias=None):
    """The pin pulsed high and low again at the middle slew, every output on the smallest load."""
    decks, plan = [], []
    step = description.step
    ramp = ramp_of(description.slews[len(description.slews) // 2])
    for pin in description.inputs:
        for code, side in enumerate(side_states(description.inputs, pin)):
            points = {p: [(0.0, corner.vdd if dict(side)[p] else 0.0)] for p in description.inputs if p != pin}
            points[pin] = [(0.0, 0.0), (step - ramp / 2, 0.0), (step + ramp / 2, corner.vdd),
                           (2 * step - ramp / 2, corner.vdd), (2 * step + ramp / 2, 0.0)]
            name = f"{prefix}.cap_{pin.lower()}.{code}"
            decks.append(static_transient(name, description, ports, corner, netlist, points,
                                          description.loads[0], 3 * step, 0.0, bias))
            plan.append((pin, side))
    return decks, plan


def measure_static_capacitance(folder, description, corner, pin, side):
    wave = read_wave(Path(folder) / "wave.txt")
    times = [t * 1e9 for t in wave["time"]]
    step = description.step
    current = wave[f"i(v{pin.lower()})"]
    rise = -integral(times, current, step / 2, 3 * step / 2) * 1e-9 / corner.vdd
    fall = integral(times, current, 3 * step / 2, 5 * step / 2) * 1e-9 / corner.vdd

    # supply energy less leakage, taken as the mean of the settled power before and after the edge
    supply = [-corner.vdd * i for i in wave["i(vvdd)"]]
    load_energy = description.loads[0] * 1e-15 * corner.vdd ** 2
    energies = {}
    for edge, begin, end, before, after in (("rise", step / 2, 3 * step / 2, 0, 1), ("fall", 3 * step / 2, 5 * step / 2, 1, 0)):
        leak = (value_at(times, supply, begin) + value_at(times, supply, end)) / 2 * (end - begin)
        moved = switching_outputs(description, dict(side, **{pin: before}), dict(side, **{pin: after}))
        for output, output_edge in moved.items():
            value = value_at(times, wave[f"v({output.lower()})"], end)
            require_settled(description, corner, output, output_edge, value, end)
        charged = sum(1 for output_edge in moved.values() if output_edge == "rise")
        energies[edge] = (integral(times, supply, begin, end) - leak) * 1e-9 - charged * load_energy
    return {"rise": rise, "fall": fall, "rise_energy": energies["rise"], "fall_energy": energies["fall"]}


def static_leakage_deck(name, description, ports, corner, netlist, state, bias=None):
    lines = deck_header(corner, netlist, f"{name} at {corner.name}")
    lines += [static_instance(description, ports), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in description.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {corner.vdd if state[pin] else 0.0:g}")
    lines += bias_sources(description, bias)
    lines.append(output_nodesets(description, corner, state))
    sources = {"vvdd": "vdd", "vvss": "vss"}
    sources.update({f"v{p.lower()}": p.lower() for p in (*description.inputs, *description.bias)})
    terms = " + ".join(f"(-v({node})*i({source}))" for source, node in sources.items())
    lines += [".control", "op", f"let total = {terms}", "print total", ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", ("total",))


def bias_capacitance_deck(name, description, ports, corner, netlist, state, bias):
    """Small-signal capacitance of the bias pins at their bias, the inputs held in one state.

    A bias pin may not leave its level, so its charge over swing cannot be
    taken as for an input. The AC current at the operating point gives the
    gate capacitance of the devices on it instead.
    """
    lines = deck_header(corner, netlist, f"{name} at {corner.name}")
    lines += [static_instance(description, ports), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in description.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {corner.vdd if state[pin] else 0.0:g}")
    lines += bias_sources(description, bias, small_signal=True)
    for output in description.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {description.loads[0]:g}f")
    lines.append(output_nodesets(description, corner, state))
    lines += [".control", f"ac lin 1 {SMALL_SIGNAL_HZ:g} {SMALL_SIGNAL_HZ:g}"]
    figures = []
    for pin in description.bias:
        figure = f"cap_{pin.lower()}"
        lines += [f"let {figure} = -imag(i(v{pin.lower()})) / (2 * pi * {SMALL_SIGNAL_HZ:g})", f"print {figure}"]
        figures.append(figure)
    lines += [".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", tuple(figures))


def static_when(description, state):
    return " & ".join(p if state[p] else f"!{p}" for p in description.inputs)


def static_tables(description, collected):
    """The slowest side state at each grid point, for every arc and output edge."""
    tables = {}
    for arc in static_arcs(description):
        for output_edge in ("rise", "fall"):
            table = {}
            for case in arc.cases_for(output_edge):
                for i in range(len(description.slews)):
                    for j in range(len(description.loads)):
                        figures = collected.get((arc.output, arc.pin, case.edge, case.side, i, j))
                        if figures is None:
                            raise CharacteriseError(f"{description.name}: no run of {arc.pin} {case.edge} "
                                                    f"with {case.side_text} for {arc.output}")
                        table.setdefault((i, j), []).append(dict(figures, case=case.side_text))
            if not table:
                raise CharacteriseError(f"{description.name}: no side state lets {arc.pin} {output_edge} {arc.output}")
            tables[(arc, output_edge)] = {point: slowest(cases) for point, cases in table.items()}
    return tables


def characterise_static(corner, descriptions, netlist_dir, lef_dir, schematic_dir, workdir, workers, swing=None):
    results, decks, jobs = {}, [], []
    for written in descriptions:
        name = written.name
        netlist = Path(netlist_dir) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"extracted netlist not found: {netlist}")
        ports = tuple(read_cell(netlist, name).ports)
        schematic = tuple(read_cell(Path(schematic_dir) / name / f"{name}.spice", name).ports)
        if sorted(ports) != sorted(schematic):
            raise CharacteriseError(f"{name}: extracted ports {ports} differ from the schematic's {schematic}")
        try:
            description = with_port_order(written, ports)
            bias = description.bias_levels(swing)
        except LogicError as problem:
            raise CharacteriseError(str(problem)) from None
        result = results[name] = StaticResult(description, lef_area(Path(lef_dir) / f"{name}.lef"), bias=bias)
        prefix = f"{corner.name}.{name}"

        arc_decks_, plan = static_arc_decks(description, ports, corner, netlist, prefix, bias)
        decks += arc_decks_
        jobs += [("arc", result, entry) for entry in plan]
        cap_decks, plan = static_capacitance_decks(description, ports, corner, netlist, prefix, bias)
        decks += cap_decks
        jobs += [("cap", result, entry) for entry in plan]
        for n, state in enumerate(input_states(description.inputs)):
            decks.append(static_leakage_deck(f"{prefix}.leak{n}", description, ports, corner, netlist, state, bias))
            jobs.append(("leak", result, state))
            if bias:
                decks.append(bias_capacitance_deck(f"{prefix}.bias{n}", description, ports, corner, netlist, state, bias))
                jobs.append(("bias", result, state))

    collected = {name: {} for name in results}
    for outcome, (kind, result, entry) in zip(run_all(decks, workdir, workers), jobs):
        description = result.description
        if kind == "arc":
            pin, edge, side, moved, i, j, stop = entry
            try:
                figures = measure_static_edge(outcome.folder, description, corner, pin, edge, moved, stop)
            except (CharacteriseError, WaveError) as problem:
                raise CharacteriseError(f"{outcome.name}: {problem}") from None
            for output, values in figures.items():
                collected[description.name][(output, pin, edge, side, i, j)] = values
        elif kind == "cap":
            pin, side = entry
            try:
                figures = measure_static_capacitance(outcome.folder, description, corner, pin, side)
            except WaveError as problem:
                raise CharacteriseError(f"{outcome.name}: {problem}") from None
            result.capacitance.setdefault(pin, []).extend([figures["rise"], figures["fall"]])
            result.pin_energy.setdefault(pin, []).append(figures)
        elif kind == "bias":
            for pin in description.bias:
                result.capacitance.setdefault(pin, []).append(outcome.figures[f"cap_{pin.lower()}"])
        else:
            result.leakage.append((static_when(description, entry), outcome.figures["total"] * 1e12))

    for name, result in results.items():
        result.arcs = static_tables(result.description, collected[name])
    return results


# Liberty

def table_text(name, template, rows):
    values = ", ".join('"' + ", ".join(f"{v:.5f}" for v in row) + '"' for row in rows)
    return f"{name} ({template}) {{ values ({values}); }}"


def grid(table, field_name, scale=1.0):
    return [[table[(i, j)][field_name] * scale for j in range(len(LOADS))] for i in range(3)]


def liberty_text(corner, results):
    lines = [
        f"/* Generated by flank_quad.characterise from the netlists of signoff extract at corner {corner.name}. Do not edit. */",
        f"library (flank_quad_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions (flank_quad_{corner.name}) {{ process : 1; temperature : {corner.temp:g}; voltage : {corner.vdd:g}; }}",
        f"  default_operating_conditions : flank_quad_{corner.name};",
    ]
    loads = ", ".join(f"{c / 1000:.4f}" for c in LOADS)
    for template, slews in (("phase_edge", CLOCK_SLEWS), ("data_edge", DATA_SLEWS)):
        index = ", ".join(f"{s:g}" for s in slews)
        lines.append(f"  lu_table_template ({template}) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; "
                     f'index_1 ("{index}"); index_2 ("{loads}"); }}')
        lines.append(f"  power_lut_template ({template}_energy) {{ variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; "
                     f'index_1 ("{index}"); index_2 ("{loads}"); }}')
    for result in results.values():
        if isinstance(result, StaticResult):
            description = result.description
            index = ", ".join(f"{s:g}" for s in description.slews)
            own_loads = ", ".join(f"{c / 1000:.4f}" for c in description.loads)
            lines.append(f"  lu_table_template ({static_template(description)}) {{ variable_1 : input_net_transition; "
                         f'variable_2 : total_output_net_capacitance; index_1 ("{index}"); index_2 ("{own_loads}"); }}')
    for name, result in results.items():
        lines += static_cell_text(result) if isinstance(result, StaticResult) else cell_text(result)
    lines.append("}")
    return "\n".join(lines) + "\n"


def pin_capacitance(values):
    """One figure for a pin whose charge over swing depends on the side state."""
    if not values or min(values) <= 0:
        raise CharacteriseError(f"pin capacitances must be positive, got {values}")
    return math.sqrt(min(values) * max(values))


def cell_text(result):
    gate = result.gate
    leak = [value for _, value in result.leakage]
    data = " & ".join(gate.inputs)
    lines = [
        f"  cell ({gate.name}) {{",
        f"    area : {result.area:g};",
        f"    cell_leakage_power : {sum(leak) / len(leak):.6g};",
        "    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
        "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }",
    ]
    for when, value in result.leakage:
        lines.append(f'    leakage_power () {{ when : "{when}"; value : {value:.6g}; }}')
    # An evaluate can only discharge the output, so the latch takes its own state into data_in.
    lines += [
        "    latch (IQ, IQN) {",
        f'      enable : "({gate.control} & !{gate.top})";',
        f'      data_in : "(!({data}) & IQ)";' if len(gate.inputs) > 1 else f'      data_in : "(!{data} & IQ)";',
        f'      preset : "{gate.top}";',
        "    }",
    ]
    for pin in gate.pins:
        capacitance = pin_capacitance(result.capacitance[pin])
        energies = result.pin_energy[pin]
        rise = sum(e["rise_energy"] for e in energies) / len(energies)
        fall = sum(e["fall_energy"] for e in energies) / len(energies)
        lines.append(f"    pin ({pin}) {{")
        lines.append("      direction : input;")
        if pin in (gate.top, gate.control):
            lines.append("      clock : true;")
        lines.append(f"      capacitance : {capacitance * 1e12:.6f};")
        lines.append(f'      internal_power () {{ rise_power (scalar) {{ values ("{rise * 1e12:.6g}"); }} fall_power (scalar) {{ values ("{fall * 1e12:.6g}"); }} }}')
        groups = {}
        for constraint, value in result.constraints.items():
            if constraint.pin == pin:
                groups.setdefault((constraint.related, constraint.kind), []).append((constraint.sense, value))
        for (related, kind), senses in groups.items():
            tables = " ".join(f'{sense} (scalar) {{ values ("{value:.5f}"); }}' for sense, value in sorted(senses, reverse=True))
            lines.append(f'      timing () {{ related_pin : "{related}"; timing_type : {kind}; {tables} }}')
        lines.append("    }")
    lines += [
        "    pin (Y) {",
        "      direction : output;",
        '      function : "IQ";',
        f"      max_capacitance : {LOADS[-1] / 1000:.4f};",
    ]
    arcs = {arc.kind if arc.kind != "combinational" else arc.pin: (arc, table) for arc, table in result.arcs.items()}
    preset, preset_table = arcs["preset"]
    falling, falling_table = arcs["falling_edge"]
    lines.append(f'      internal_power () {{ related_pin : "{gate.top}"; '
                 + table_text("rise_power", "phase_edge_energy", grid(preset_table, "energy", 1e12)) + " "
                 + table_text("fall_power", "phase_edge_energy", grid(falling_table, "energy", 1e12)) + " }")
    for arc, table in result.arcs.items():
        template = "phase_edge" if arc.pin in (gate.top, gate.control) else "data_edge"
        head = f'      timing () {{ related_pin : "{arc.pin}"; '
        if arc.kind == "combinational":
            head += "timing_sense : negative_unate;"
        elif arc.kind == "preset":
            head += "timing_type : preset; timing_sense : positive_unate;"
        else:
            head += f"timing_type : {arc.kind};"
        delay = "cell_rise" if arc.output == "rise" else "cell_fall"
        slew = "rise_transition" if arc.output == "rise" else "fall_transition"
        lines.append(head)
        lines.append("        " + table_text(delay, template, grid(table, "delay")))
        lines.append("        " + table_text(slew, template, grid(table, "slew")))
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def static_grid(description, table, field_name):
    return [[table[(i, j)][field_name] for j in range(len(description.loads))] for i in range(len(description.slews))]


def static_cell_text(result):
    """A combinational cell. The energy of an input edge goes to the input pin, whichever outputs it moves."""
    description = result.description
    template = static_template(description)
    leak = [value for _, value in result.leakage]
    lines = [
        f"  cell ({description.name}) {{",
        f"    area : {result.area:g};",
        f"    cell_leakage_power : {sum(leak) / len(leak):.6g};",
        "    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
        "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }",
    ]
    for when, value in result.leakage:
        lines.append(f'    leakage_power () {{ when : "{when}"; value : {value:.6g}; }}')
    for pin in description.inputs:
        capacitance = pin_capacitance(result.capacitance[pin])
        energies = result.pin_energy[pin]
        rise = sum(e["rise_energy"] for e in energies) / len(energies)
        fall = sum(e["fall_energy"] for e in energies) / len(energies)
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {capacitance * 1e12:.6f};",
            f'      internal_power () {{ rise_power (scalar) {{ values ("{rise * 1e12:.6g}"); }} fall_power (scalar) {{ values ("{fall * 1e12:.6g}"); }} }}',
            "    }",
        ]
    for pin, level in description.bias.items():
        capacitance = pin_capacitance(result.capacitance[pin])
        lines += [
            f"    /* {pin} is held at the {level.replace('_', ' ')} of {result.bias[pin]:g} V, and its capacitance is taken small-signal at that bias. */",
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {capacitance * 1e12:.6f};",
            "    }",
        ]
    arcs = static_arcs(description)
    for output in description.outputs:
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{description.texts[output]}";',
            f"      max_capacitance : {description.loads[-1] / 1000:.4f};",
        ]
        for arc in (a for a in arcs if a.output == output):
            lines.append(f'      timing () {{ related_pin : "{arc.pin}"; timing_sense : {arc.sense};')
            for edge in ("rise", "fall"):
                table = result.arcs[(arc, edge)]
                lines.append("        " + table_text(f"cell_{edge}", template, static_grid(description, table, "delay")))
                lines.append("        " + table_text(f"{edge}_transition", template, static_grid(description, table, "slew")))
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def static_summary(result):
    description = result.description
    arcs = {}
    for (arc, edge), table in result.arcs.items():
        arcs[f"{arc.pin}-{arc.output}/{edge}"] = {f"{i},{j}": figures for (i, j), figures in sorted(table.items())}
    return {
        "area_um2": result.area,
        "slews_ns": description.slews,
        "loads_ff": description.loads,
        "capacitance_ff": {p: [v * 1e15 for v in values] for p, values in result.capacitance.items()},
        "energy_fj": {p: [{k: v * 1e15 for k, v in e.items() if k.endswith("energy")} for e in values]
                      for p, values in result.pin_energy.items()},
        "leakage_pw": dict(result.leakage),
        "bias_v": result.bias,
        "bias_capacitance": {pin: "small-signal at the bias, one figure per input state"
                             for pin in description.bias},
        "arcs": arcs,
    }


def summary(corner, results):
    cells = {}
    for name, result in results.items():
        if isinstance(result, StaticResult):
            cells[name] = static_summary(result)
            continue
        arcs = {}
        for arc, table in result.arcs.items():
            arcs[arc.key] = {f"{i},{j}": table[(i, j)] for i in range(3) for j in range(len(LOADS))}
        cells[name] = {
            "area_um2": result.area,
            "capacitance_ff": {p: [v * 1e15 for v in values] for p, values in result.capacitance.items()},
            "leakage_pw": dict(result.leakage),
            "constraints_ns": {f"{c.pin} {c.kind} {c.related} {c.sense}": v for c, v in result.constraints.items()},
            "arcs": arcs,
        }
    return {"corner": corner.__dict__, "clock_slews_ns": CLOCK_SLEWS, "data_slews_ns": DATA_SLEWS,
            "loads_ff": LOADS, "cells": cells}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the library cells on their extracted netlists")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--schematic-dir", default="cells")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--cells", nargs="*")
    args = parser.parse_args(argv)

    from .levels import LevelError, stated_swing
    try:
        swing = stated_swing(args.config)
        corners, setups = read_config(args.config, logic_dir=args.schematic_dir)
        statics = static_cells(args.config, args.schematic_dir)
        check_signoff_bias(args.config, statics, swing)
        order = library_cells(args.config)
        if args.cells:
            setups = [s for s in setups if s.name in args.cells]
            statics = [d for d in statics if d.name in args.cells]
        if args.corners:
            corners = [c for c in corners if c.name in args.corners]
        if not corners or not (setups or statics):
            raise CharacteriseError("nothing to characterise")
        for corner in corners:
            began = time.monotonic()
            workdir = Path(args.work) / corner.name
            results = {}
            if setups:
                results.update(characterise_corner(corner, setups, args.netlist_dir, args.lef_dir, args.schematic_dir,
                                                   workdir, args.workers, swing))
            if statics:
                results.update(characterise_static(corner, statics, args.netlist_dir, args.lef_dir, args.schematic_dir,
                                                   workdir, args.workers, swing))
            results = {name: results[name] for name in order if name in results}
            out = Path(args.out) / corner.name
            out.mkdir(parents=True, exist_ok=True)
            (out / f"flank_quad_{corner.name}.lib").write_text(liberty_text(corner, results))
            (workdir / "summary.json").write_text(json.dumps(summary(corner, results), indent=1, default=str))
            print(f"characterise: {corner.name} {len(results)} cells in {time.monotonic() - began:.0f} s")
    except (CharacteriseError, LevelError, LogicError, NetlistError, SimulationError, WaveError) as problem:
        raise SystemExit(f"characterise: {problem}")


if __name__ == "__main__":
    main()
