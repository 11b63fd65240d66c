import klayout.db as kdb

from .. import kit
from ..devices import Box, Canvas, pin_label
from ..lef import pins_of
from . import capbank3

NAME = "ufp_capbank3_ring2"
LEF = False
SLICES = ("a", "b")
PORTS = {f"{port}_{slice_}": spec for slice_ in SLICES for port, spec in capbank3.PORTS.items()
         if port != "iovss"}
PORTS.update({
    "iovss_bank": ("INOUT", "GROUND"),
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
})


def draw(rules=None, io=None, layout=None):
    """two abutting slice frames with the kit's ring rails, a bank in each;
    the second slice is mirrored, as a neighbour in the ring may be"""
    io = io or kit.io_kit()
    canvas = Canvas(NAME, rules, layout)
    rules = canvas.rules
    bank, _ = capbank3.draw(rules, io, layout=canvas.layout)
    gap_high = capbank3.band(io)[1]
    height = bank.cell.bbox().height() * canvas.layout.dbu
    y = round(gap_high - height, 6)
    width = io.cell_width
    dbu = canvas.layout.dbu

    placements = {
        "a": kdb.DCplxTrans(1, 0, False, 0, y),
        "b": kdb.DCplxTrans(1, 180, True, 2 * width, y),
    }
    # each bank pin is a single Metal2 box, labelled again in the top cell
    pins = {port: shapes[0][1].bbox().to_dtype(dbu) for port, shapes in pins_of(bank).items()}
    for slice_, transform in placements.items():
        canvas.cell.insert(kdb.DCellInstArray(bank.cell.cell_index(), transform))
        for port, box in pins.items():
            if port == "iovss":
                continue
            placed = transform * box
            pin_label(canvas, "Metal2", f"{port}_{slice_}", Box(placed.left, placed.bottom, placed.right, placed.top))

    # both ground buses tie the same substrate, so they are joined across the seam
    ground = pins["iovss"]
    seam = [placement * ground for placement in placements.values()]
    canvas.rect("Metal2", seam[0].right, seam[0].bottom, seam[1].left, seam[0].top)
    pin_label(canvas, "Metal2", "iovss_bank", Box(seam[0].left, seam[0].bottom, seam[0].right, seam[0].top))

    # ring rails across both frames, labelled once on Metal3
    labelled = set()
    for rail in io.rails:
        box = canvas.rect(rail.layer, 0, rail.y0, 2 * width, rail.y1)
        if rail.layer == "Metal3" and rail.net not in labelled:
            pin_label(canvas, "Metal3", rail.net, box)
            labelled.add(rail.net)
    missing = {rail.net for rail in io.rails} - labelled
    if missing:
        raise ValueError(f"rails with no Metal3 piece to label: {sorted(missing)}")
    canvas.rect("prBoundary", 0, 0, 2 * width, io.cell_height)
    return canvas, {"bank_y": y}
