import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import layers
from .netlist import NetlistError, read_cell
from .rules import read_rules
from .slots import SlotMapError, read_slots

SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_WIDTH = 0.44
DEVICE_MODEL = "sg13_lv_nmos"

# kit well plan at the cell edges
TIE_ACTIV_HALF = 0.15
TIE_PSD_HALF = 0.18
TIE_PSD_OVERHANG = 0.07
NWELL_BOTTOM = 1.75
TIE_CONTACT_OFFSET = 0.24

PIN_LENGTH = 0.70
METAL2_PIN_MARGIN = 0.30


class PlacementError(ValueError):
    pass


@dataclass
class Gate:
    device: object
    x0: float = 0.0

    @property
    def x1(self):
        return self.x0 + self.device.l * 1e6

    @property
    def center(self):
        return (self.x0 + self.x1) / 2


@dataclass
class Column:
    net: str
    x0: float = 0.0
    contacts: list = field(default_factory=list)
    extra: float = 0.0


@dataclass
class DynamicGate:
    name: str
    top: str
    control: str
    output: str
    inputs: list
    elements: list

    @property
    def gates(self):
        return [e for e in self.elements if isinstance(e, Gate)]


def chain_from_netlist(cell):
    """Find the precharge device and the series path from Y back to the phase terminal."""
    devices = list(cell.devices)
    if not devices:
        raise PlacementError(f"{cell.name}: no devices")
    for device in devices:
        if device.model != DEVICE_MODEL:
            raise PlacementError(f"{cell.name}: {device.name} is {device.model}, not {DEVICE_MODEL}")
        if device.bulk != "VSS":
            raise PlacementError(f"{cell.name}: {device.name} bulk is {device.bulk}, not VSS")
    if "Y" not in cell.ports:
        raise PlacementError(f"{cell.name}: no port Y")

    precharge = [d for d in devices if d.gate == d.drain and d.source == "Y"]
    if len(precharge) != 1:
        raise PlacementError(f"{cell.name}: expected one diode-connected precharge device into Y, found {len(precharge)}")
    precharge = precharge[0]
    top = precharge.drain
    if top not in cell.ports:
        raise PlacementError(f"{cell.name}: precharge terminal {top} is not a port")

    path, net, rest = [], "Y", [d for d in devices if d is not precharge]
    while net != top:
        step = [d for d in rest if net in (d.drain, d.source)]
        if len(step) != 1:
            raise PlacementError(f"{cell.name}: node {net} is not a single series step ({len(step)} devices)")
        device = step[0]
        rest.remove(device)
        path.append(device)
        net = device.other(net)
        if net == "Y":
            raise PlacementError(f"{cell.name}: loop back to Y through {device.name}")
    if rest:
        raise PlacementError(f"{cell.name}: devices off the series path: {[d.name for d in rest]}")

    phases = [d.gate for d in path if d.gate in cell.ports and d.gate.startswith("P")]
    if len(phases) != 1:
        raise PlacementError(f"{cell.name}: expected one control device on a phase port, found {phases}")
    inputs = [d.gate for d in path if d.gate not in phases]
    for name in inputs:
        if name not in cell.ports:
            raise PlacementError(f"{cell.name}: input gate net {name} is not a port")

    elements = [Column(top), Gate(precharge), Column("Y")] + [Gate(d) for d in path] + [Column(top)]
    return DynamicGate(cell.name, top, phases[0], "Y", inputs, elements)


def chain_from_slots(cell, slot_map):
    """The netlist's chain, checked against the gate type and the slot map."""
    gate = chain_from_netlist(cell)
    if slot_map.m != 1:
        raise PlacementError(f"{cell.name}: the slot map has {slot_map.m} strips, and the placer draws only one (M = 1)")

    # gate type from the phases
    match = re.fullmatch(r"P([1-4])", gate.top)
    if not match:
        raise PlacementError(f"{cell.name}: top terminal {gate.top} is not one of the phases P1 to P4")
    number = int(match.group(1))
    control = f"P{number % 4 + 1}"
    if gate.control != control:
        raise PlacementError(f"{cell.name}: a type {number} gate takes its control from {control}, not {gate.control}")
    path = gate.gates[1:]
    at_y = number % 2 == 1
    end = path[0] if at_y else path[-1]
    if end.device.gate != gate.control:
        place = "at Y" if at_y else "at the bottom terminal"
        raise PlacementError(f"{cell.name}: a type {number} gate has its control device {place}, "
                             f"but the netlist's series path from Y is {[g.device.gate for g in path]}")

    # logic block against the slots
    order = [g.device.gate for g in path if g is not end]
    slots = slot_map.compacted()
    if order != slots:
        raise PlacementError(f"{cell.name}: the netlist's series path from Y has the inputs {order}, "
                             f"but the slot map has {slots}")
    output = next(e for e in gate.elements if isinstance(e, Column) and e.net == gate.output)
    output.extra = slot_map.node_length
    return gate


class Placer:
    def __init__(self, rules=None):
        self.rules = rules or read_rules()
        self.grid = self.rules["grid"]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    # geometry helpers
    def box(self, cell, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(self.snap(x0), self.snap(y0), self.snap(x1), self.snap(y1)))

    def label(self, cell, layer, text, x, y):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(self.snap(x), self.snap(y)))))

    def pin(self, cell, metal, net, x0, y0, x1, y1):
        drawing, pin, text = layers.PIN_LAYERS[metal]
        self.box(cell, drawing, x0, y0, x1, y1)
        self.box(cell, pin, x0, y0, x1, y1)
        self.label(cell, text, net, (x0 + x1) / 2, (y0 + y1) / 2)
        self.pins.setdefault(net, []).append((metal, (self.snap(x0), self.snap(y0), self.snap(x1), self.snap(y1))))

    def strip_bottom(self):
        r = self.rules
        return self.up(max(TIE_ACTIV_HALF + r["Act_b"], TIE_ACTIV_HALF + r["Gat_d"] + r["Gat_c"],
                           TIE_PSD_HALF + r["pSD_d"], TIE_PSD_HALF + r["pSD_j"]))

    def strip_ceiling(self):
        return NWELL_BOTTOM - self.rules["NW_c"]

    def place(self, gate):
        r = self.rules
        pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        x = self.up(r["Act_b"] / 2 + r["Cnt_c"])
        previous = None
        for element in gate.elements:
            if isinstance(element, Column):
                if previous is not None:
                    x = previous.x1 + r["Cnt_f"]
                element.x0 = self.up(x)
                x = element.x0 + r["Cnt_a"] + element.extra
            else:
                length = element.device.l * 1e6
                overhang = max(0.0, (pad - length) / 2)
                if isinstance(previous, Column):
                    x = x + r["Cnt_f"]
                else:
                    # neighbouring gate pads need both Gat.b and M1.b
                    previous_overhang = max(0.0, (pad - previous.device.l * 1e6) / 2)
                    gap = max(r["Gat_b"], r["M1_b"]) + overhang + previous_overhang
                    if previous.device.w != element.device.w:
                        gap = max(gap, r["Act_c"] + r["Gat_d"])
                    x = previous.x1 + gap
                element.x0 = self.up(x)
            previous = element
        activ_left = gate.elements[0].x0 - r["Cnt_c"]
        activ_right = gate.elements[-1].x0 + r["Cnt_a"] + r["Cnt_c"]
        needed = activ_right - activ_left + r["Act_b"]
        sites = math.ceil(needed / SITE_WIDTH - 1e-6)
        shift = self.snap((sites * SITE_WIDTH - (activ_right - activ_left)) / 2 - activ_left)
        for element in gate.elements:
            element.x0 = self.snap(element.x0 + shift)
        return sites

    def frame(self, cell, sites):
        r = self.rules
        width = sites * SITE_WIDTH

        # boundary and rails
        self.box(cell, layers.BOUNDARY, 0, 0, width, ROW_HEIGHT)
        half = RAIL_WIDTH / 2
        self.pin(cell, "Metal1", "VSS", 0, -half, width, half)
        self.pin(cell, "Metal1", "VDD", 0, ROW_HEIGHT - half, width, ROW_HEIGHT + half)

        # substrate and well ties
        self.box(cell, layers.ACTIV, 0, -TIE_ACTIV_HALF, width, TIE_ACTIV_HALF)
        self.box(cell, layers.PSD, -TIE_PSD_OVERHANG, -TIE_PSD_HALF, width + TIE_PSD_OVERHANG, TIE_PSD_HALF)
        self.box(cell, layers.ACTIV, 0, ROW_HEIGHT - TIE_ACTIV_HALF, width, ROW_HEIGHT + TIE_ACTIV_HALF)
        self.box(cell, layers.NWELL, -r["NW_e"], NWELL_BOTTOM, width + r["NW_e"], ROW_HEIGHT + TIE_ACTIV_HALF + r["NW_e"])
        for site in range(sites):
            xc = site * SITE_WIDTH + TIE_CONTACT_OFFSET
            for yc in (0.0, ROW_HEIGHT):
                self.box(cell, layers.CONT, xc - r["Cnt_a"] / 2, yc - r["Cnt_a"] / 2, xc + r["Cnt_a"] / 2, yc + r["Cnt_a"] / 2)

    def node_diffusion(self, cell, gate, output, width, bottom, strip_top):
        """Diffusion on Y between its two gates, reaching up to the well tie.

        The NWell is cut back over it and kept at the kit's height at the cell sides, so the cell
        still abuts kit cells. The gate pads sit beside it, kept Gat.d clear.
        """
        r = self.rules
        pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        index = gate.elements.index(output)
        left, right = gate.elements[index - 1], gate.elements[index + 1]
        x0 = left.center + max(left.device.l * 1e6, pad) / 2 + r["Gat_d"]
        x1 = right.center - max(right.device.l * 1e6, pad) / 2 - r["Gat_d"]
        well_bottom = ROW_HEIGHT - TIE_ACTIV_HALF - r["NW_e"]
        top = self.snap(well_bottom - r["NW_d"])
        if x1 - x0 < r["Act_a"] or top <= strip_top:
            raise PlacementError(f"{gate.name}: no room for the node diffusion")
        self.box(cell, layers.ACTIV, x0, bottom, x1, top)
        self.node_box = (self.snap(x0), bottom, self.snap(x1), top)

        notch_left, notch_right = x0 - r["NW_d"], x1 + r["NW_d"]
        if notch_right - notch_left < r["NW_b"]:
            grow = (r["NW_b"] - (notch_right - notch_left)) / 2
            notch_left, notch_right = notch_left - grow, notch_right + grow
        if notch_left + r["NW_e"] < r["NW_a"] or width + r["NW_e"] - notch_right < r["NW_a"]:
            raise PlacementError(f"{gate.name}: the node diffusion leaves the NWell at the sides narrower than NW.a")
        index = self.layout.layer(*layers.NWELL)
        well = db.Region(cell.shapes(index))
        cut = db.DBox(self.snap(notch_left), 0, self.snap(notch_right), well_bottom)
        well -= db.Region(cut.to_itype(self.layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(well)

    def draw(self, cell_netlist, slot_map, layout=None):
        r = self.rules
        gate = chain_from_slots(cell_netlist, slot_map)
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.pins = {}
        cell = self.layout.create_cell(gate.name)
        sites = self.place(gate)
        width = sites * SITE_WIDTH

        self.frame(cell, sites)

        # diffusion strip
        bottom = self.strip_bottom()
        widths = [g.device.w * 1e6 for g in gate.gates]
        if min(widths) < r["Act_a"]:
            raise PlacementError(f"{gate.name}: device narrower than Act.a")
        strip_top = bottom + max(widths)
        if strip_top > self.strip_ceiling() + 1e-9:
            raise PlacementError(f"{gate.name}: devices of {max(widths):.2f} um do not fit under the NWell")
        elements = gate.elements
        # each gate keeps its own width for Act.c on both sides, which also joins it to its neighbours
        for index, element in enumerate(elements):
            if isinstance(element, Gate):
                x0 = element.x0 - r["Act_c"]
                x1 = element.x1 + r["Act_c"]
                self.box(cell, layers.ACTIV, x0, bottom, x1, bottom + element.device.w * 1e6)
            else:
                neighbours = [elements[i] for i in (index - 1, index + 1) if 0 <= i < len(elements)]
                span = min(g.device.w for g in neighbours) * 1e6
                x0 = element.x0 - (r["Cnt_c"] if index == 0 else 0)
                x1 = element.x0 + r["Cnt_a"] + element.extra + (r["Cnt_c"] if index == len(elements) - 1 else 0)
                self.box(cell, layers.ACTIV, x0, bottom, x1, bottom + span)
                pitch = r["Cnt_a"] + r["Cnt_b"]
                count = int((span - 2 * r["Cnt_c"] + r["Cnt_b"]) / pitch + 1e-6)
                if count < 1:
                    raise PlacementError(f"{gate.name}: no room for a contact on {element.net}")
                first = bottom + (span - count * pitch + r["Cnt_b"]) / 2
                element.contacts = [self.up(first + i * pitch) for i in range(count)]
                for y in element.contacts:
                    self.box(cell, layers.CONT, element.x0, y, element.x0 + r["Cnt_a"], y + r["Cnt_a"])

        # output column, kept under the phase bar
        output = next(e for e in elements if isinstance(e, Column) and e.net == gate.output)
        y_low = output.contacts[0] - r["M1_c1"]
        y_output_top = self.up(max(output.contacts[-1] + r["Cnt_a"] + r["M1_c1"], y_low + PIN_LENGTH))

        # phase bar joining both ends of the strip
        bar_bottom = self.up(y_output_top + r["M1_b"])
        bar_top = self.up(bar_bottom + r["V1_a"] + 2 * r["V1_c1"])
        phase_columns = [e for e in elements if isinstance(e, Column) and e.net == gate.top]
        for column in phase_columns:
            self.box(cell, layers.METAL1, column.x0, column.contacts[0] - r["M1_c1"], column.x0 + r["Cnt_a"], bar_top)
        self.box(cell, layers.METAL1, phase_columns[0].x0, bar_bottom, phase_columns[-1].x0 + r["Cnt_a"], bar_top)
        self.pin(cell, "Metal1", gate.output, output.x0, y_low, output.x0 + r["Cnt_a"], y_output_top)

        # gate contacts above the bar
        pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        pad_bottom = self.up(bar_top + r["M1_b"])

        # node diffusion between the gates beside the output
        if output.extra > 0:
            self.node_diffusion(cell, gate, output, width, bottom, strip_top)
        contact_bottom = pad_bottom + r["Cnt_d"]
        control_x = None
        for element in gate.gates:
            xc = element.center
            if element.device.l * 1e6 < r["Gat_a"] - 1e-9:
                raise PlacementError(f"{gate.name}: gate shorter than Gat.a")
            self.box(cell, layers.GATPOLY, element.x0, bottom - r["Gat_c"], element.x1, contact_bottom)
            self.box(cell, layers.GATPOLY, xc - pad / 2, pad_bottom, xc + pad / 2, pad_bottom + pad)
            self.box(cell, layers.CONT, xc - r["Cnt_a"] / 2, contact_bottom, xc + r["Cnt_a"] / 2, contact_bottom + r["Cnt_a"])
            net = element.device.gate
            if net == gate.top:
                self.box(cell, layers.METAL1, xc - pad / 2, bar_bottom, xc + pad / 2, pad_bottom + pad)
            elif net == gate.control:
                self.box(cell, layers.METAL1, xc - pad / 2, pad_bottom, xc + pad / 2, pad_bottom + pad)
                via_bottom = contact_bottom + r["Cnt_a"] / 2 - r["V1_a"] / 2
                self.box(cell, layers.VIA1, xc - r["V1_a"] / 2, via_bottom, xc + r["V1_a"] / 2, via_bottom + r["V1_a"])
                control_x = xc
            else:
                self.pin(cell, "Metal1", net, xc - pad / 2, pad_bottom, xc + pad / 2, pad_bottom + PIN_LENGTH)

        # phase pins on Metal2, off the cell sides
        metal2 = r["Mn_a"]
        spacing = r["Mn_b"]
        bar_left = phase_columns[0].x0 + r["V1_a"] / 2 + r["V1_c"]
        bar_right = phase_columns[-1].x0 + r["Cnt_a"] - r["V1_a"] / 2 - r["V1_c"]
        tracks = [k * SITE_WIDTH for k in range(1, sites)]
        tracks = [t for t in tracks if bar_left <= t <= bar_right and abs(t - control_x) >= metal2 + spacing]
        if not tracks:
            raise PlacementError(f"{gate.name}: no Metal2 track for {gate.top}")
        phase_x = min(tracks, key=lambda t: abs(t - phase_columns[0].x0))
        via_bottom = (bar_bottom + bar_top - r["V1_a"]) / 2
        self.box(cell, layers.VIA1, phase_x - r["V1_a"] / 2, via_bottom, phase_x + r["V1_a"] / 2, via_bottom + r["V1_a"])
        for net, xc in ((gate.top, phase_x), (gate.control, control_x)):
            self.pin(cell, "Metal2", net, xc - metal2 / 2, METAL2_PIN_MARGIN, xc + metal2 / 2, ROW_HEIGHT - METAL2_PIN_MARGIN)

        self.sites = sites
        self.device_count = len(gate.gates)
        return cell


def count_devices(layout, cell):
    """Count gate regions (GatPoly over Activ) in the flattened layout."""
    flat = db.Region(cell.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*layers.ACTIV)))
    return (flat & activ).merged().count()


def build(netlist_path, gds_path, slots_path, name=None):
    cell_netlist = read_cell(netlist_path, name)
    slot_map = read_slots(slots_path)
    placer = Placer()
    cell = placer.draw(cell_netlist, slot_map)
    drawn = count_devices(placer.layout, cell)
    expected = slot_map.used + 2
    if not drawn == len(cell_netlist.devices) == placer.device_count == expected:
        raise PlacementError(f"{cell.name}: layout has {drawn} devices, netlist {len(cell_netlist.devices)}, "
                             f"slot map {expected}")
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    placer.layout.write(str(gds_path))
    return placer, cell


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Draw a four-phase gate from its netlist and slot map")
    parser.add_argument("netlist")
    parser.add_argument("slots")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        placer, cell = build(args.netlist, args.gds, args.slots, args.cell)
    except (PlacementError, SlotMapError, NetlistError, OSError) as error:
        raise SystemExit(f"placer: {error}")
    print(f"{cell.name}: {placer.sites} sites, {placer.device_count} devices -> {args.gds}")


if __name__ == "__main__":
    main()
