from .canvas import Box
from .via import cut_array


def cmim_capacitance(rules, width, length):
    """drawn cap_cmim value in fF, area and perimeter terms of the kit model"""
    return rules["cmim_caspec"] * width * length + rules["cmim_cpspec"] * 2 * (width + length)


def cap_cmim(canvas, mim, top_plate=None):
    """MIM over a Metal5 bottom plate, Vmim cuts and a TopMetal1 top plate

    mim is the capacitor box. top_plate, when given, is the TopMetal1 box
    (it may run on to join other units); the cuts go where it overlaps the MIM."""
    rules = canvas.rules
    if min(mim.width, mim.height) < rules["MIM.a"]:
        raise ValueError(f"MIM {mim} narrower than MIM.a")
    area = mim.width * mim.height
    if not rules["MIM.f"] <= area <= rules["MIM.g"]:
        raise ValueError(f"MIM area {area:.2f} um2 outside MIM.f to MIM.g")

    canvas.box("MIM", mim)
    bottom = canvas.box("Metal5", mim.grow(rules["MIM.c"]))
    if top_plate is None:
        top_plate = mim.grow(rules["TV1.d"] - rules["MIM.d"])
    canvas.box("TopMetal1", top_plate)

    inset = rules["MIM.d"]
    field = Box(max(mim.x0 + inset, top_plate.x0 + rules["TV1.d"]),
                max(mim.y0 + inset, top_plate.y0 + rules["TV1.d"]),
                min(mim.x1 - inset, top_plate.x1 - rules["TV1.d"]),
                min(mim.y1 - inset, top_plate.y1 - rules["TV1.d"]))
    # cut_array keeps its own enclosure inside the field, so hand it the field
    # grown back by that enclosure
    enclosure = max(rules["TV1.c"], rules["TV1.d"])
    cut_array(canvas, "TopVia1", field.grow(enclosure), layer="Vmim")
    return {"mim": mim, "bottom": bottom, "top": top_plate}
