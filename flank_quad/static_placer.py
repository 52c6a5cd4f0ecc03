import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import layers
from .netlist import NetlistError, read_cell
from .placer import (NWELL_BOTTOM, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, TIE_ACTIV_HALF, TIE_PSD_OVERHANG, Placer,
                     count_devices)
from .rules import read_rules

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SUPPLIES = {"n": "VSS", "p": "VDD"}

# Metal2 tracks inside the cell, as in the kit's routing grid
TRACK_PITCH = 0.42
EDGE_MARGIN = 0.26
MIN_METAL1_LENGTH = 0.6
PIN_LENGTH = 0.7

RULE_KEYS = (
    "grid", "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c",
    "Cnt_d", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d", "V1_a", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c",
    "Mn_d", "Vn_c1", "NW_c", "NW_e", "pSD_c", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
)


class ColumnPlanError(ValueError):
    pass


@dataclass
class Pair:
    """The devices of one gate column; a row without a device holds None."""
    n: object
    p: object

    @property
    def rows(self):
        return [row for row in "np" if getattr(self, row) is not None]

    @property
    def devices(self):
        return [getattr(self, row) for row in self.rows]

    @property
    def net(self):
        return self.devices[0].gate

    @property
    def length(self):
        return self.devices[0].l * 1e6


@dataclass
class Slot:
    """A diffusion column: the net of each row (None where the row has no diffusion), and whether that row is
    contacted there."""
    nets: dict
    contacted: dict = field(default_factory=dict)
    x: float = 0.0
    contacts: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)

    @property
    def is_contacted(self):
        return any(self.contacted.values())


@dataclass
class GateColumn:
    pair: Pair
    x: float = 0.0


@dataclass
class Line:
    """A vertical Metal1 wire at x: the span it must cover, and the span it may grow into."""
    net: str
    x: float
    need: list
    room: tuple
    vias: list = field(default_factory=list)


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise ColumnPlanError(f"column plan not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ColumnPlanError(f"{path}: {error}") from None
    unknown = set(table) - {"columns"}
    if unknown:
        raise ColumnPlanError(f"{path}: unknown keys {sorted(unknown)}")
    columns = table.get("columns")
    if not isinstance(columns, list) or not columns:
        raise ColumnPlanError(f"{path}: no columns")
    for entry in columns:
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(n, str) for n in entry)):
            raise ColumnPlanError(f"{path}: a column is an nMOS and a pMOS name, not {entry!r}")
        if not any(entry):
            raise ColumnPlanError(f"{path}: a column leaves both rows empty")
    return [tuple(entry) for entry in columns]


def pairs_from_plan(cell, plan):
    devices = {d.name: d for d in cell.devices}
    used = set()
    pairs = []
    for n_name, p_name in plan:
        if not (n_name or p_name):
            raise ColumnPlanError(f"{cell.name}: a column leaves both rows empty")
        for name in (n_name, p_name):
            if not name:
                continue
            if name not in devices:
                raise ColumnPlanError(f"{cell.name}: the column plan names {name}, which is not in the netlist")
            if name in used:
                raise ColumnPlanError(f"{cell.name}: {name} is in two columns")
            used.add(name)
        n = devices[n_name] if n_name else None
        p = devices[p_name] if p_name else None
        if (n is not None and n.model != NMOS) or (p is not None and p.model != PMOS):
            column = ", ".join(name or '""' for name in (n_name, p_name))
            raise ColumnPlanError(f"{cell.name}: column {column} needs an {NMOS} in the n row and an {PMOS} "
                                  "in the p row")
        if (n is not None and n.bulk != "VSS") or (p is not None and p.bulk != "VDD"):
            raise ColumnPlanError(f"{cell.name}: bulks must be VSS for nMOS and VDD for pMOS")
        if n is not None and p is not None:
            if n.gate != p.gate:
                raise ColumnPlanError(f"{cell.name}: {n_name} and {p_name} have different gates ({n.gate}, {p.gate})")
            if abs(n.l - p.l) > 1e-12:
                raise ColumnPlanError(f"{cell.name}: {n_name} and {p_name} have different lengths")
        pairs.append(Pair(n, p))
    left_out = [name for name in devices if name not in used]
    if left_out:
        raise ColumnPlanError(f"{cell.name}: devices in no column: {left_out}")
    return pairs


def sides(device, flip):
    if device is None:
        return (None, None)
    return (device.source, device.drain) if flip else (device.drain, device.source)


def joins(left, right):
    """Two diffusion nets can share a slot when they are equal or when either row is empty."""
    return left is None or right is None or left == right


def orient(pairs):
    """Choose source and drain sides of every device so that the fewest diffusion breaks remain."""
    def options(pair):
        result = []
        for n_flip in (False, True):
            for p_flip in (False, True):
                result.append({"n": sides(pair.n, n_flip), "p": sides(pair.p, p_flip)})
        return result

    choices = [options(pair) for pair in pairs]
    cost = [[0] * 4]
    back = [[None] * 4]
    for index in range(1, len(pairs)):
        row, links = [], []
        for option in choices[index]:
            best = None
            for k, previous in enumerate(choices[index - 1]):
                joined = all(joins(previous[row][1], option[row][0]) for row in "np")
                total = cost[-1][k] + (0 if joined else 1)
                if best is None or total < best[0]:
                    best = (total, k)
            row.append(best[0])
            links.append(best[1])
        cost.append(row)
        back.append(links)
    k = min(range(4), key=lambda i: cost[-1][i])
    picked = []
    for index in range(len(pairs) - 1, -1, -1):
        picked.append(choices[index][k])
        k = back[index][k]
    return list(reversed(picked))


def net_terminals(cell):
    count = {}
    for d in cell.devices:
        for net in (d.drain, d.source, d.gate):
            count[net] = count.get(net, 0) + 1
    for port in cell.ports:
        count[port] = count.get(port, 0) + 1
    return count


def sequence(cell, pairs):
    """Diffusion slots and gate columns from left to right, with None at each diffusion break."""
    terminals = net_terminals(cell)
    elements = []
    for index, (pair, side) in enumerate(zip(pairs, orient(pairs))):
        joined = index > 0 and all(joins(elements[-1].nets[row], side[row][0]) for row in "np")
        if not joined:
            if elements:
                elements.append(None)
            elements.append(Slot({row: side[row][0] for row in "np"}))
        left = elements[-1]
        for row in pair.rows:
            left.nets[row] = side[row][0]
            left.widths[row] = max(left.widths.get(row, 0.0), getattr(pair, row).w * 1e6)
        elements.append(GateColumn(pair))
        right = Slot({row: side[row][1] for row in "np"})
        for row in pair.rows:
            right.widths[row] = getattr(pair, row).w * 1e6
        elements.append(right)

    # A node between two devices in series that nothing else reads needs no contact.
    for index, element in enumerate(elements):
        if not isinstance(element, Slot):
            continue
        inner = 0 < index < len(elements) - 1 and isinstance(elements[index - 1], GateColumn) \
            and isinstance(elements[index + 1], GateColumn)
        for row in "np":
            net = element.nets[row]
            if net is None:
                element.contacted[row] = False
                continue
            series = inner and all(row in elements[index + step].pair.rows for step in (-1, 1))
            element.contacted[row] = not (series and net != SUPPLIES[row] and net not in cell.ports
                                          and terminals.get(net, 0) == 2)
    return elements


class StaticPlacer(Placer):
    def __init__(self, rules=None):
        super().__init__(rules or read_rules(keys=RULE_KEYS))
        r = self.rules
        self.via_half = r["V1_a"] / 2
        self.via_pad = r["V1_a"] + 2 * r["V1_c"]
        self.via_end = self.via_half + r["V1_c1"]
        self.line_pitch = self.up(self.via_pad / 2 + r["M1_b"] + r["M1_a"] / 2)
        self.poly_pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        rail_clear = RAIL_WIDTH / 2 + r["M1_b"]
        self.metal1_low = self.up(rail_clear)
        self.metal1_high = self.snap(ROW_HEIGHT - rail_clear)
        self.n_bottom = self.strip_bottom()
        tie_clear = TIE_ACTIV_HALF + r["Gat_d"] + r["Gat_c"]
        self.psd_top = ROW_HEIGHT - TIE_ACTIV_HALF - r["pSD_d1"]
        self.p_top = self.snap(min(ROW_HEIGHT - TIE_ACTIV_HALF - r["Act_b"], ROW_HEIGHT - tie_clear,
                                   self.metal1_high + r["Cnt_c"] - r["M1_c1"], self.psd_top - r["pSD_i"]))
        self.p_floor = NWELL_BOTTOM + r["NW_c"]

    def row_span(self, row, width):
        if row == "n":
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    def contact_gap(self, gate, slot):
        """Centre distance from a gate column to a contacted diffusion slot."""
        r = self.rules
        gap = max(r["Cnt_a"] / 2 + r["Cnt_f"] + gate.pair.length / 2, self.line_pitch)

        # Where the slot is wider than this gate's device, its diffusion steps out beside the bare poly, so the
        # step keeps Gat.d from the poly. Only long gates come that close.
        for row in gate.pair.rows:
            if slot.contacted[row] and slot.widths[row] > getattr(gate.pair, row).w * 1e6 + 1e-9:
                gap = max(gap, r["Cnt_a"] / 2 + r["Cnt_c"] + r["Gat_d"] + gate.pair.length / 2)
        return gap

    def place(self, elements):
        r = self.rules
        x = EDGE_MARGIN
        previous = None
        for index, element in enumerate(elements):
            if element is None:
                x += r["Cnt_a"] + 2 * r["Cnt_c"] + r["Act_b"]
                previous = None
                continue
            if previous is not None:
                if isinstance(element, GateColumn) and isinstance(previous, Slot) and not previous.is_contacted:
                    # bare series node: gate to gate
                    before = elements[index - 2]
                    pads = (max(before.pair.length, self.poly_pad) + max(element.pair.length, self.poly_pad)) / 2
                    pitch = max(pads + r["Gat_b"], self.line_pitch)
                    previous.x = self.snap((before.x + before.x + pitch) / 2)
                    x = before.x + pitch
                elif isinstance(element, Slot) and not element.is_contacted:
                    x = previous.x
                else:
                    gate, slot = (element, previous) if isinstance(element, GateColumn) else (previous, element)
                    x = previous.x + self.contact_gap(gate, slot)
            element.x = self.up(x)
            previous = element
        width = elements[-1].x + EDGE_MARGIN
        sites = math.ceil(width / SITE_WIDTH - 1e-6)
        shift = self.snap((sites * SITE_WIDTH - width) / 2)
        for element in elements:
            if element is not None:
                element.x = self.snap(element.x + shift)
        return sites

    # diffusion, contacts and poly
    def draw_devices(self, cell, elements):
        r = self.rules
        for index, element in enumerate(elements):
            if isinstance(element, GateColumn):
                pair = element.pair
                half = pair.length / 2
                for row in pair.rows:
                    device = getattr(pair, row)
                    y0, y1 = self.row_span(row, device.w * 1e6)
                    self.box(cell, layers.ACTIV, element.x - half - r["Act_c"], y0, element.x + half + r["Act_c"], y1)

                # A single-row column's poly stops at its gate contact, clear of the other row's diffusion.
                bottom = self.n_bottom - r["Gat_c"] if pair.n is not None else self.gate_y - self.poly_pad / 2
                top = self.p_top + r["Gat_c"] if pair.p is not None else self.gate_y + self.poly_pad / 2
                self.box(cell, layers.GATPOLY, element.x - half, bottom, element.x + half, top)
                pad = max(self.poly_pad, pair.length) / 2
                self.box(cell, layers.GATPOLY, element.x - pad, self.gate_y - self.poly_pad / 2,
                         element.x + pad, self.gate_y + self.poly_pad / 2)
                c = r["Cnt_a"] / 2
                self.box(cell, layers.CONT, element.x - c, self.gate_y - c, element.x + c, self.gate_y + c)
            elif isinstance(element, Slot):
                for row in "np":
                    if element.nets[row] is None:
                        continue
                    if not element.contacted[row]:
                        # series node: diffusion from gate to gate at the narrower width
                        left, right = elements[index - 1], elements[index + 1]
                        width = min(getattr(g.pair, row).w for g in (left, right)) * 1e6
                        y0, y1 = self.row_span(row, width)
                        self.box(cell, layers.ACTIV, left.x, y0, right.x, y1)
                        continue
                    y0, y1 = self.row_span(row, element.widths[row])
                    half = r["Cnt_a"] / 2 + r["Cnt_c"]
                    self.box(cell, layers.ACTIV, element.x - half, y0, element.x + half, y1)
                    pitch = r["Cnt_a"] + r["Cnt_b"]
                    count = int((y1 - y0 - 2 * r["Cnt_c"] + r["Cnt_b"]) / pitch + 1e-6)
                    if count < 1:
                        raise ColumnPlanError(f"no room for a contact on {element.nets[row]}")
                    first = self.snap(y0 + (y1 - y0 - count * pitch + r["Cnt_b"]) / 2)
                    element.contacts[row] = [self.snap(first + i * pitch) for i in range(count)]
                    for y in element.contacts[row]:
                        self.box(cell, layers.CONT, element.x - r["Cnt_a"] / 2, y, element.x + r["Cnt_a"] / 2, y + r["Cnt_a"])

    def slot_lines(self, slot):
        """Supply straps are drawn at once; signal contacts become lines for the router."""
        r = self.rules
        end = r["M1_c1"]
        half = r["M1_a"] / 2
        covered = {}
        for row in "np":
            if slot.contacted[row]:
                contacts = slot.contacts[row]
                covered[row] = (contacts[0] - end, contacts[-1] + r["Cnt_a"] + end)
        lines = []
        for row in "np":
            if row not in covered:
                continue
            net = slot.nets[row]
            low, high = covered[row]
            if net == SUPPLIES[row]:
                if row == "n":
                    self.box(self.cell, layers.METAL1, slot.x - half, 0, slot.x + half, high)
                else:
                    self.box(self.cell, layers.METAL1, slot.x - half, low, slot.x + half, ROW_HEIGHT)
                continue
            other = "p" if row == "n" else "n"
            if other not in covered:
                room = (self.metal1_low, self.metal1_high)
            elif slot.nets[other] == net:
                if row == "p":
                    continue
                low = min(low, covered["p"][0])
                high = max(high, covered["p"][1])
                room = (self.metal1_low, self.metal1_high)
            elif slot.nets[other] == SUPPLIES[other]:
                if row == "n":
                    room = (self.metal1_low, covered["p"][0] - r["M1_b"])
                else:
                    room = (covered["n"][1] + r["M1_b"], self.metal1_high)
            else:
                split = r["M1_b"] / 2
                room = (self.metal1_low, self.gate_y - split) if row == "n" else (self.gate_y + split, self.metal1_high)
            lines.append(Line(net, slot.x, [low, high], room))
        return lines

    def route(self, lines, ports=()):
        """One Metal2 track per net, longest first, every terminal line reaching it with a via."""
        r = self.rules
        by_net = {}
        for line in lines:
            by_net.setdefault(line.net, []).append(line)
        tracks = []
        y = self.up(self.metal1_low + self.via_end)
        while y + self.via_end <= self.metal1_high + 1e-9:
            tracks.append(y)
            y = self.snap(y + TRACK_PITCH)
        segment_end = self.via_half + r["Vn_c1"]
        least = r["Mn_d"] / r["Mn_a"]
        busy = {t: [] for t in tracks}
        wires = []
        nets = [net for net, group in by_net.items() if len({line.x for line in group}) > 1]
        nets.sort(key=lambda net: (-(max(l.x for l in by_net[net]) - min(l.x for l in by_net[net])), net))

        # A port on one Metal1 line also gets a Metal2 stub, since the cell's tracks can leave no room
        # for a router's via on the line itself.
        nets += sorted(net for net in ports if net in by_net and net not in nets)
        for net in nets:
            group = by_net[net]
            x0 = min(line.x for line in group) - segment_end
            x1 = max(line.x for line in group) + segment_end
            if x1 - x0 < least:
                grow = (least - (x1 - x0)) / 2
                x0, x1 = x0 - grow, x1 + grow
            x0, x1 = self.snap(x0 - self.grid / 2), self.up(x1)
            usable = [t for t in tracks
                      if all(line.room[0] <= t - self.via_end and t + self.via_end <= line.room[1] for line in group)
                      and all(x1 + r["Mn_b"] <= a or b + r["Mn_b"] <= x0 for a, b in busy[t])]
            if not usable:
                raise ColumnPlanError(f"no Metal2 track for {net} between x = {x0:.2f} and {x1:.2f} um")
            middle = sum((min(l.need[0] for l in group), max(l.need[1] for l in group))) / 2
            track = min(usable, key=lambda t: (abs(t - middle), t))
            busy[track].append((x0, x1))
            wires.append((net, track, x0, x1))
            for line in group:
                line.vias.append(track)
        return wires

    def draw_lines(self, lines, ports):
        r = self.rules
        half = r["M1_a"] / 2
        for line in lines:
            low, high = line.need
            for y in line.vias:
                low, high = min(low, y - self.via_end), max(high, y + self.via_end)
            least = max(MIN_METAL1_LENGTH, PIN_LENGTH if line.net in ports else 0.0)
            while high - low < least - 1e-9:
                if high + self.grid <= line.room[1] + 1e-9:
                    high = self.snap(high + self.grid)
                elif low - self.grid >= line.room[0] - 1e-9:
                    low = self.snap(low - self.grid)
                else:
                    raise ColumnPlanError(f"line of {line.net} at x = {line.x:.2f} um is too short")
            if low < line.room[0] - 1e-9 or high > line.room[1] + 1e-9:
                raise ColumnPlanError(f"line of {line.net} at x = {line.x:.2f} um leaves its room")
            self.box(self.cell, layers.METAL1, line.x - half, low, line.x + half, high)
            for y in line.vias:
                pad = self.via_pad / 2
                self.box(self.cell, layers.METAL1, line.x - pad, y - self.via_end, line.x + pad, y + self.via_end)
                self.box(self.cell, layers.VIA1, line.x - self.via_half, y - self.via_half,
                         line.x + self.via_half, y + self.via_half)

    def draw(self, cell_netlist, plan, layout=None):
        r = self.rules
        pairs = pairs_from_plan(cell_netlist, plan)
        for pair in pairs:
            if pair.length < r["Gat_a"] - 1e-9:
                raise ColumnPlanError(f"{cell_netlist.name}: gate of {pair.devices[0].name} shorter than Gat.a")
            narrow = [d.name for d in pair.devices if d.w * 1e6 < r["Act_a"] - 1e-9]
            if narrow:
                raise ColumnPlanError(f"{cell_netlist.name}: {' and '.join(narrow)} narrower than Act.a")
            if pair.n is not None and self.n_bottom + pair.n.w * 1e6 > NWELL_BOTTOM - r["NW_c"] + 1e-9:
                raise ColumnPlanError(f"{cell_netlist.name}: {pair.n.name} does not fit under the NWell")
            if pair.p is not None and self.p_top - pair.p.w * 1e6 < self.p_floor - 1e-9:
                raise ColumnPlanError(f"{cell_netlist.name}: {pair.p.name} does not fit in the NWell")
        elements = sequence(cell_netlist, pairs)
        n_top = self.n_bottom + max((p.n.w for p in pairs if p.n is not None), default=0.0) * 1e6
        p_bottom = self.p_top - max((p.p.w for p in pairs if p.p is not None), default=0.0) * 1e6
        self.gate_y = self.snap((n_top + p_bottom) / 2)
        if self.gate_y - self.poly_pad / 2 < n_top + r["Gat_d"] or self.gate_y + self.poly_pad / 2 > p_bottom - r["Gat_d"]:
            raise ColumnPlanError(f"{cell_netlist.name}: no room for the gate contacts between the rows")

        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.pins = {}
        self.cell = self.layout.create_cell(cell_netlist.name)
        sites = self.place(elements)
        width = sites * SITE_WIDTH
        self.frame(self.cell, sites)

        # pSD over the pMOS row, clear of the NWell tie
        psd_bottom = self.p_floor - r["pSD_i"]
        self.box(self.cell, layers.PSD, -TIE_PSD_OVERHANG, psd_bottom, width + TIE_PSD_OVERHANG, self.psd_top)

        self.draw_devices(self.cell, elements)

        # wires
        ports = [p for p in cell_netlist.ports if p not in SUPPLIES.values()]
        lines = []
        for element in elements:
            if isinstance(element, Slot):
                lines += self.slot_lines(element)
            elif isinstance(element, GateColumn):
                c = r["Cnt_a"] / 2 + r["M1_c1"]
                lines.append(Line(element.pair.net, element.x, [self.gate_y - c, self.gate_y + c],
                                  (self.metal1_low, self.metal1_high)))
        for net in ports:
            if not any(line.net == net for line in lines):
                raise ColumnPlanError(f"{cell_netlist.name}: port {net} reaches no device")
        for net in {line.net for line in lines}:
            if net not in ports and sum(1 for line in lines if line.net == net) < 2:
                raise ColumnPlanError(f"{cell_netlist.name}: net {net} has one terminal")
        wires = self.route(lines, ports)
        self.draw_lines(lines, ports)

        # A port's pin is its Metal2 track alone. With the Metal1 wires as pins too, the router of the
        # block dropped a Via1 onto an SS2 wire of fq_ss 5 nm from the cell's own via to the track, and
        # the two merged into a via of no legal size (V1.a, M2.c1).
        half = r["Mn_a"] / 2
        for net, y, x0, x1 in wires:
            if net in ports:
                self.pin(self.cell, "Metal2", net, x0, y - half, x1, y + half)
            else:
                self.box(self.cell, layers.METAL2, x0, y - half, x1, y + half)

        self.sites = sites
        self.elements = elements
        self.device_count = sum(len(pair.devices) for pair in pairs)
        self.wires = wires
        return self.cell


def build(netlist_path, gds_path, plan_path, name=None):
    cell_netlist = read_cell(netlist_path, name)
    plan = read_columns(plan_path)
    placer = StaticPlacer()
    cell = placer.draw(cell_netlist, plan)
    drawn = count_devices(placer.layout, cell)
    if not drawn == len(cell_netlist.devices) == placer.device_count:
        raise ColumnPlanError(f"{cell.name}: layout has {drawn} devices, netlist {len(cell_netlist.devices)}")
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    placer.layout.write(str(gds_path))
    return placer, cell


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Draw a static CMOS cell from its netlist and column plan")
    parser.add_argument("netlist")
    parser.add_argument("columns")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        placer, cell = build(args.netlist, args.gds, args.columns, args.cell)
    except (ColumnPlanError, NetlistError, OSError) as error:
        raise SystemExit(f"static placer: {error}")
    print(f"{cell.name}: {placer.sites} sites, {placer.device_count} devices, "
          f"{len(placer.wires)} Metal2 wires -> {args.gds}")


if __name__ == "__main__":
    main()
