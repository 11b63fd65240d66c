import math

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def cut_rules(rules, cut):
    if cut == "Via1":
        return rules["V1.a"], rules["V1.b1"], max(rules["V1.c1"], rules["Mn.c1"])
    if cut == "TopVia1":
        return rules["TV1.a"], rules["TV1.b"], max(rules["TV1.c"], rules["TV1.d"])
    return rules["Vn.a"], rules["Vn.b1"], max(rules["Vn.c1"], rules["Mn.c1"])


def array_positions(rules, start, stop, size, space, enclosure):
    span = stop - start - 2 * enclosure
    count = math.floor((span + space) / (size + space) + 1e-9)
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    used = count * size + (count - 1) * space
    first = rules.snap(start + enclosure + (span - used) / 2, up=False)
    return [round(first + i * (size + space), 6) for i in range(count)]


def cut_array(canvas, cut, box, layer=None):
    rules = canvas.rules
    size, space, enclosure = cut_rules(rules, cut)
    xs = array_positions(rules, box.x0, box.x1, size, space, enclosure)
    ys = array_positions(rules, box.y0, box.y1, size, space, enclosure)
    for x in xs:
        for y in ys:
            canvas.rect(layer or cut, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(canvas, box, bottom, top):
    """metal on every layer from bottom to top over box, with cut arrays between"""
    low = METALS.index(bottom)
    high = METALS.index(top)
    if high < low:
        raise ValueError(f"via stack from {bottom} down to {top}")
    for index in range(low, high + 1):
        canvas.box(METALS[index], box)
    for index in range(low, high):
        cut_array(canvas, CUTS[index], box)
    return box
