import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from flank_quad.hold import HoldError, classify
from flank_quad.netlist import NetlistError, read_cell

PLAN = Path("cells/fq_ss/fq_ss.source.toml")
PORTS = ("CLK", "REF", "SS1", "SS2", "VDD", "VSS")
REPLICAS = ("first", "third")
SHORT_SLOT_TYPES = (2, 4)

# static devices, W in um for the nMOS and the pMOS, L 0.13 um
INVERTER = (0.74, 1.12)
LATCH = (0.5, 0.8)
PRECHARGE_WIDTH = 0.5
SENSE_FINGER = 0.96
SENSE_FINGERS = 2
SENSE_PMOS_WIDTH = 0.3
SHORT = 0.13

# Five inverters delay the start of both replicas. With their loads they
# take about as long as fq_cs_x1 takes from SS1 to the rise of P1 less its
# time from SS2 to the fall of P1, so the slot at the phase pins keeps the
# replica's own delay, and that decode time, which is static CMOS, tracks
# CMOS at every corner rather than the replica.
DELAY_STAGES = 5
DELAY_LOAD_LENGTH = 1.0


class SourceError(ValueError):
    pass


@dataclass(frozen=True)
class Stack:
    logic: tuple
    control: tuple
    load_length: float
    sense_pmos_length: float
    copied: str


def read_plan(path=PLAN):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"source plan not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"{path}: {error}") from None
    unknown = set(table) - {"name", *REPLICAS}
    if unknown:
        raise SourceError(f"{path}: unknown keys {sorted(unknown)}")
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise SourceError(f"{path}: no cell name")
    missing = [replica for replica in REPLICAS if replica not in table]
    if missing:
        raise SourceError(f"{path}: no [{missing[0]}] replica")
    return name, {replica: read_replica(path, replica, table[replica]) for replica in REPLICAS}


def size(path, replica, key, value):
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in value)):
        raise SourceError(f"{path}: [{replica}] {key} must be a width and a length in um, not {value!r}")
    return (float(value[0]), float(value[1]))


def length(path, replica, key, value):
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and value >= SHORT):
        raise SourceError(f"{path}: [{replica}] {key} must be a length of at least {SHORT} um, not {value!r}")
    return float(value)


def read_replica(path, replica, entry):
    if not isinstance(entry, dict):
        raise SourceError(f"{path}: [{replica}] must be a table")
    known = {"gate", "logic", "control", "load_length", "sense_pmos_length", "about"}
    unknown = set(entry) - known
    if unknown:
        raise SourceError(f"{path}: [{replica}] unknown keys {sorted(unknown)}")
    load = length(path, replica, "load_length", entry.get("load_length"))
    sense = length(path, replica, "sense_pmos_length", entry.get("sense_pmos_length", SHORT))
    if "gate" in entry:
        if "logic" in entry or "control" in entry:
            raise SourceError(f"{path}: [{replica}] names a gate, so it takes no logic or control sizes")
        gate_path = Path(entry["gate"])
        logic, control = copy_gate(gate_path)
        return Stack(logic, control, load, sense, gate_path.stem)
    logic = entry.get("logic")
    if not isinstance(logic, list) or not logic:
        raise SourceError(f"{path}: [{replica}] needs a gate or a list of logic sizes")
    sizes = tuple(size(path, replica, "logic", item) for item in logic)
    control = size(path, replica, "control", entry.get("control"))
    about = entry.get("about", "")
    if not isinstance(about, str) or not about:
        raise SourceError(f"{path}: [{replica}] gives sizes, so it says in `about` which gate they follow")
    return Stack(sizes, control, load, sense, about)


def slowest_path(gate):
    """The path from the upper to the lower end of the logic block with the most devices in series."""
    best = None

    def walk(net, used):
        nonlocal best
        if net == gate.lower:
            key = (len(used), sum(d.l / d.w for d in used))
            if best is None or key > best[0]:
                best = (key, tuple(used))
            return
        for device in gate.logic:
            if device in used or net not in (device.drain, device.source):
                continue
            walk(device.other(net), [*used, device])

    walk(gate.upper, [])
    if best is None:
        raise SourceError(f"{gate.cell}: no path through the logic block")
    return best[1]


def copy_gate(path):
    try:
        subckt = read_cell(path)
        gate = classify(subckt)
    except (NetlistError, HoldError, OSError) as error:
        raise SourceError(str(error)) from None
    if gate.type not in SHORT_SLOT_TYPES:
        raise SourceError(f"{gate.cell}: a replica copies a short-slot gate (type 2 or 4), not a type {gate.type} gate")
    control = next(d for d in subckt.devices if d.gate == gate.control)
    logic = tuple((d.w * 1e6, d.l * 1e6) for d in slowest_path(gate))
    return logic, (control.w * 1e6, control.l * 1e6)


# Netlist

def um(value):
    return f"{value:g}u"


def nmos(name, drain, gate, source, width, gate_length=SHORT):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={um(width)} l={um(gate_length)} ng=1"


def pmos(name, drain, gate, source, width, gate_length=SHORT):
    return f"{name} {drain} {gate} {source} VDD sg13_lv_pmos w={um(width)} l={um(gate_length)} ng=1"


def inverter(name, output, input_net, sizes=INVERTER):
    return [nmos(f"{name}_N", output, input_net, "VSS", sizes[0]), pmos(f"{name}_P", output, input_net, "VDD", sizes[1])]


def capacitor(name, net, gate_length):
    return [nmos(f"{name}_N", "VSS", net, "VSS", INVERTER[0], gate_length),
            pmos(f"{name}_P", "VDD", net, "VDD", INVERTER[1], gate_length)]


def replica(prefix, stack, start):
    label = prefix.upper()
    node, done = f"{prefix}_node", f"{prefix}_done"
    lines, columns = [], []

    # precharge to VDD while idle, control device at the bottom as in the gate
    bottom = f"{prefix}_stack"
    lines.append(pmos(f"X{label}_PRECHARGE", node, start, "VDD", PRECHARGE_WIDTH))
    lines.append(nmos(f"X{label}_CONTROL", bottom, start, "VSS", *stack.control))
    columns.append([f"X{label}_CONTROL", f"X{label}_PRECHARGE"])

    # copied logic path, gates at the lowest 1
    count = len(stack.logic)
    nets = [node, *(f"{prefix}_logic{index}" for index in range(1, count)), bottom]
    for index, (width, gate_length) in enumerate(stack.logic):
        device = f"X{label}_LOGIC{index + 1}"
        lines.append(nmos(device, nets[index], "REF", nets[index + 1], width, gate_length))
    columns += [[f"X{label}_LOGIC{index}", ""] for index in range(count, 0, -1)]

    # output load
    lines += capacitor(f"X{label}_LOAD", node, stack.load_length)
    columns.append([f"X{label}_LOAD_N", f"X{label}_LOAD_P"])

    # A wide nMOS against a narrow pMOS sets the detector's threshold low, so
    # the replica is read well down its discharge, as the gate's settle is.
    for finger in range(1, SENSE_FINGERS + 1):
        lines.append(nmos(f"X{label}_SENSE_N{finger}", done, node, "VSS", SENSE_FINGER))
    lines.append(pmos(f"X{label}_SENSE_P", done, node, "VDD", SENSE_PMOS_WIDTH, stack.sense_pmos_length))
    if stack.sense_pmos_length == SHORT:
        columns.append([f"X{label}_SENSE_N1", f"X{label}_SENSE_P"])
        columns += [[f"X{label}_SENSE_N{finger}", ""] for finger in range(2, SENSE_FINGERS + 1)]
    else:
        columns += [[f"X{label}_SENSE_N{finger}", ""] for finger in range(1, SENSE_FINGERS + 1)]
        columns.append(["", f"X{label}_SENSE_P"])
    return lines, columns


def nor(name, output, first, second, middle):
    return [
        nmos(f"{name}_NA", output, first, "VSS", LATCH[0]),
        nmos(f"{name}_NB", output, second, "VSS", LATCH[0]),
        pmos(f"{name}_PA", middle, first, "VDD", LATCH[1]),
        pmos(f"{name}_PB", output, second, middle, LATCH[1]),
    ], [[f"{name}_NA", f"{name}_PA"], [f"{name}_NB", f"{name}_PB"]]


def netlist_text(name, stacks, command):
    first, third = stacks["first"], stacks["third"]
    lines = [
        f"* Written by `{command}` (flank_quad.source) and not to be edited.",
        f"* {name}: synchronous-signal source. SS1 is CLK buffered. SS2 rises when the replica of the t1 work",
        f"* ({first.copied}) has discharged after CLK rises, and falls when the replica of the t3 gate",
        f"* ({third.copied}) has discharged after CLK falls.",
        f".subckt {name} {' '.join(PORTS)}",
        "*.PININFO CLK:I REF:I SS1:O SS2:O VDD:B VSS:B",
    ]
    columns = []

    def group(label, devices, plan):
        lines.append(f"* {label}")
        lines.extend(devices)
        lines.append("")
        columns.extend(plan)

    group("input and SS1", [*inverter("XIN", "clk_inverted", "CLK"), *inverter("XSS1", "SS1", "clk_inverted"),
                            *inverter("XBUFFER", "clk_buffered", "clk_inverted")],
          [["XIN_N", "XIN_P"], ["XSS1_N", "XSS1_P"], ["XBUFFER_N", "XBUFFER_P"]])

    devices, plan = [], []
    previous = "clk_buffered"
    for stage in range(1, DELAY_STAGES + 1):
        net = f"delay{stage}"
        devices += inverter(f"XDELAY{stage}", net, previous)
        plan.append([f"XDELAY{stage}_N", f"XDELAY{stage}_P"])
        if stage < DELAY_STAGES:
            devices += capacitor(f"XDELAY{stage}_LOAD", net, DELAY_LOAD_LENGTH)
            plan.append([f"XDELAY{stage}_LOAD_N", f"XDELAY{stage}_LOAD_P"])
        previous = net
    group("start delay", devices, plan)

    # CLK delayed starts the first replica, CLK delayed and inverted the third
    starts = {"first": f"delay{DELAY_STAGES - 1}", "third": f"delay{DELAY_STAGES}"}
    for prefix in REPLICAS:
        devices, plan = replica(prefix, stacks[prefix], starts[prefix])
        group(f"{prefix} replica", devices, plan)

    set_devices, set_plan = nor("XSET", "slot_low", "first_done", "slot_high", "set_middle")
    reset_devices, reset_plan = nor("XRESET", "slot_high", "third_done", "slot_low", "reset_middle")
    group("slot latch", [*set_devices, *reset_devices], [*set_plan, *reset_plan])
    group("SS2 driver", inverter("XSS2", "SS2", "slot_low"), [["XSS2_N", "XSS2_P"]])
    lines[-1] = f".ends {name}"
    return "\n".join(lines) + "\n", columns


def columns_text(name, columns, command):
    lines = [
        f"# Written by `{command}` (flank_quad.source) and not to be edited.",
        f"# gate columns of {name} from left to right, an nMOS and a pMOS on one gate net, \"\" where a row has none",
        "columns = [",
        *(f'  ["{n}", "{p}"],' for n, p in columns),
        "]",
    ]
    return "\n".join(lines) + "\n"


def build(plan_path=PLAN):
    name, stacks = read_plan(plan_path)
    command = f"python -m flank_quad.source {plan_path}"
    netlist, columns = netlist_text(name, stacks, command)
    return name, netlist, columns_text(name, columns, command)


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(description="Write the synchronous-signal source with its two replicas")
    parser.add_argument("plan", type=Path, nargs="?", default=PLAN)
    parser.add_argument("--check", action="store_true", help="compare the committed netlist and column plan")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse_arguments(arguments)
    try:
        name, netlist, columns = build(options.plan)
    except SourceError as error:
        print(f"source: {error}", file=sys.stderr)
        return 1
    folder = options.plan.parent
    outputs = {folder / f"{name}.spice": netlist, folder / f"{name}.columns.toml": columns}
    if options.check:
        stale = [str(path) for path, text in outputs.items() if not path.is_file() or path.read_text() != text]
        if stale:
            print(f"source: not as written from {options.plan}: {', '.join(stale)}", file=sys.stderr)
            return 1
        print(f"source: {', '.join(str(path) for path in outputs)} match {options.plan}")
        return 0
    for path, text in outputs.items():
        path.write_text(text)
        print(f"source: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
