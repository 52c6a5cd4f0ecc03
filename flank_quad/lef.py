from pathlib import Path

import klayout.db as db

from . import layers
from .netlist import read_cell

HEADER = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""


class LefError(ValueError):
    pass


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _boxes(region, dbu):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.num_points() != 4 or polygon.area() != box.area():
            raise LefError("a metal shape does not break into rectangles")
        boxes.append(tuple(v * dbu for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(boxes, key=lambda b: (b[1], b[0], b[3], b[2]))


def pin_shapes(layout, cell):
    """Pin rectangles by net, named by the label that lies on them."""
    pins = {}
    for metal, (drawing, pin, text) in layers.PIN_LAYERS.items():
        labels = [(s.text_string, s.text.trans.disp) for s in cell.shapes(layout.layer(*text)).each() if s.is_text()]
        region = db.Region(cell.shapes(layout.layer(*pin)))
        for polygon in region.merged().each():
            names = {name for name, point in labels if polygon.inside(point) or polygon.bbox().contains(point)}
            if len(names) != 1:
                raise LefError(f"{cell.name}: a {metal} pin shape has labels {sorted(names) or 'none'}")
            name = names.pop()
            for box in _boxes(db.Region(polygon), layout.dbu):
                pins.setdefault(name, []).append((metal, box))
    return pins


def obstructions(layout, cell):
    shapes = []
    for metal, (drawing, pin, text) in layers.PIN_LAYERS.items():
        metal_region = db.Region(cell.begin_shapes_rec(layout.layer(*drawing)))
        pin_region = db.Region(cell.shapes(layout.layer(*pin)))
        for box in _boxes(metal_region - pin_region, layout.dbu):
            shapes.append((metal, box))
    return shapes


def direction(port, declared=None):
    if declared == "O":
        return "OUTPUT", "SIGNAL"
    if declared == "I":
        return "INPUT", "SIGNAL"
    if port == "VDD":
        return "INOUT", "POWER"
    if port == "VSS":
        return "INOUT", "GROUND"
    if port.startswith("Y") or port.startswith("Q"):
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def write_macro(gds_path, netlist_path, name=None):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"layout not found: {gds_path}")
    layout = db.Layout()
    layout.read(str(gds_path))
    netlist = read_cell(netlist_path, name)
    ports = netlist.ports
    name = name or gds_path.stem
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {name}")
    boundary = db.Region(cell.shapes(layout.layer(*layers.BOUNDARY))).bbox()
    if boundary.empty():
        raise LefError(f"{gds_path}: no boundary on layer {layers.BOUNDARY}")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{gds_path}: boundary does not start at the origin")
    width, height = boundary.width() * layout.dbu, boundary.height() * layout.dbu
    pins = pin_shapes(layout, cell)
    missing = [p for p in ports if p not in pins]
    extra = [p for p in pins if p not in ports]
    if missing or extra:
        raise LefError(f"{name}: ports without pins {missing}, pins without ports {extra}")

    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(width)} BY {_um(height)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for port in ports:
        kind, use = direction(port, netlist.directions.get(port))
        lines += [f"  PIN {port}", f"    DIRECTION {kind} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in layers.PIN_LAYERS:
            boxes = [b for m, b in pins[port] if m == metal]
            if boxes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {' '.join(_um(v) for v in b)} ;" for b in boxes]
        lines += ["    END", f"  END {port}"]
    blocked = obstructions(layout, cell)
    if blocked:
        lines.append("  OBS")
        for metal in layers.PIN_LAYERS:
            boxes = [b for m, b in blocked if m == metal]
            if boxes:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      RECT {' '.join(_um(v) for v in b)} ;" for b in boxes]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def write_lef(gds_path, netlist_path, lef_path, name=None):
    text = HEADER + "\n" + write_macro(gds_path, netlist_path, name) + "\nEND LIBRARY\n"
    Path(lef_path).parent.mkdir(parents=True, exist_ok=True)
    Path(lef_path).write_text(text)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Write the LEF abstract of a row cell from its layout")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("lef")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        write_lef(args.gds, args.netlist, args.lef, args.cell)
    except (LefError, OSError, ValueError) as error:
        raise SystemExit(f"lef: {error}")


if __name__ == "__main__":
    main()
