import klayout.db as kdb

from .canvas import DBU, Box

UNITS_PER_UM = round(1 / DBU)


def to_dbu(value):
    """a length in um as whole database units"""
    return int(round(value * UNITS_PER_UM))


def rule(rules, name):
    return to_dbu(rules[name])


def to_um(box):
    """a database-unit box as the canvas's Box in um, for pin_label and canvas.box"""
    return Box(box.left / UNITS_PER_UM, box.bottom / UNITS_PER_UM, box.right / UNITS_PER_UM, box.top / UNITS_PER_UM)


def check_units(grid, **values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"{name} = {value!r} must be a whole number of database units")
        if value % grid:
            raise ValueError(f"{name} = {value} is off the {grid} database-unit grid")


def draw(canvas, layer, box):
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty {layer} box {box}")
    canvas.cell.shapes(canvas.layer_index(layer)).insert(box)
    return box


def cut_positions(start, stop, size, space, enclosure, grid):
    """lower edges of the most cuts that fit between start and stop, centred on the grid"""
    span = stop - start - 2 * enclosure
    count = (span + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} cut in {stop - start}")
    used = count * size + (count - 1) * space
    first = start + enclosure + (span - used) // 2 // grid * grid
    return [first + index * (size + space) for index in range(count)]


def cut_array(canvas, layer, box, size, space, enclosure, grid, row_space=None):
    """cuts over box; returns the box around them"""
    xs = cut_positions(box.left, box.right, size, space, enclosure, grid)
    ys = cut_positions(box.bottom, box.top, size, space, enclosure, grid)
    if row_space and len(xs) > 1 and len(ys) > 1:
        ys = cut_positions(box.bottom, box.top, size, row_space, enclosure, grid)
    for x in xs:
        for y in ys:
            draw(canvas, layer, kdb.Box(x, y, x + size, y + size))
    return kdb.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def bounding(*boxes):
    found = kdb.Box()
    for box in boxes:
        found += box
    return found
