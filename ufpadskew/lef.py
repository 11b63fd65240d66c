import klayout.db as kdb

from .devices.label import TEXT_LAYERS
from .devices.via import METALS

# the top metal carries no labelled pins here, only obstructions such as the ring rails
OBSTRUCTION_METALS = (*METALS, "TopMetal2")


class LefError(Exception):
    pass


def _number(value):
    return f"{value:.3f}"


def _shape_lines(layer, polygons, dbu, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    # a polygon with holes (a rail around islands of other nets) goes out as the pieces around them
    flat = []
    for polygon in polygons:
        flat += list(polygon.decompose_trapezoids()) if polygon.holes() else [polygon]
    for polygon in sorted(flat, key=lambda p: (p.bbox().bottom, p.bbox().left)):
        if polygon.is_box():
            box = polygon.bbox()
            coords = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}  RECT {' '.join(_number(c * dbu) for c in coords)} ;")
        else:
            points = " ".join(f"{_number(p.x * dbu)} {_number(p.y * dbu)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def pins_of(canvas):
    """labelled shapes: {port: [(metal, polygon), ...]} from the top cell's text layers"""
    cell = canvas.cell
    pins = {}
    for metal in METALS:
        text_index = canvas.layer_index(TEXT_LAYERS[metal])
        metal_region = canvas.region(metal).merged()
        for shape in cell.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            hit = metal_region.interacting(probe)
            if hit.is_empty():
                raise LefError(f"label {shape.text.string} on {metal} lies on no {metal} shape")
            pins.setdefault(shape.text.string, []).extend((metal, polygon) for polygon in hit.each())
    return pins


def write(canvas, path, ports, site=None, symmetry="X Y"):
    """LEF abstract of a drawn cell: CLASS BLOCK, labelled pins, all other metal as OBS"""
    layout = canvas.layout
    dbu = layout.dbu
    boundary = canvas.region("prBoundary")
    if boundary.is_empty():
        raise LefError(f"{canvas.cell.name} has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{canvas.cell.name} boundary does not start at the origin")

    pins = pins_of(canvas)
    missing = [name for name in ports if name not in pins]
    extra = [name for name in pins if name not in ports]
    if missing or extra:
        raise LefError(f"{canvas.cell.name}: ports without a label {missing}, labels without a port {extra}")

    name = canvas.cell.name
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_number(box.width() * dbu)} BY {_number(box.height() * dbu)} ;",
        f"  SYMMETRY {symmetry} ;",
    ]
    if site:
        lines.append(f"  SITE {site} ;")

    for port, (direction, use) in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        by_layer = {}
        for metal, polygon in pins[port]:
            by_layer.setdefault(metal, []).append(polygon)
        for metal in METALS:
            if metal in by_layer:
                lines += _shape_lines(metal, by_layer[metal], dbu, "      ")
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for metal in OBSTRUCTION_METALS:
        region = canvas.region(metal).merged()
        for port_shapes in pins.values():
            for pin_metal, polygon in port_shapes:
                if pin_metal == metal:
                    region -= kdb.Region(polygon)
        if not region.is_empty():
            lines += _shape_lines(metal, list(region.each()), dbu, "    ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
