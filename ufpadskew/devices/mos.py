from dataclasses import dataclass, field

from .canvas import Box
from .fingers import Columns


@dataclass
class Mos(Columns):
    activ: Box
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    gate_bar: Box = None
    gate_metal: Box = None
    oxide: Box = None


def finger_pitch(rules, length):
    return length + 2 * rules["Cnt.f"] + rules["Cnt.a"]


def nmos_hv(canvas, x, y, width, fingers, length=None, column_metal=None):
    """sg13_hv nmos with vertical fingers, sources on the even contact columns

    (x, y) is the lower left corner of Activ. The gates join in a GatPoly
    bar above Activ, contacted to a Metal1 gate line. Column Metal1 covers
    its contacts only, so the caller routes sources and drains."""
    rules = canvas.rules
    length = length or rules["nmosHV_minL"]
    if length < rules["Gat.a3"]:
        raise ValueError(f"gate length {length} under Gat.a3")
    if not rules["nmosHV_minW"] <= width <= rules["nmosHV_maxW"]:
        raise ValueError(f"finger width {width} outside the sg13_hv nmos range")
    if fingers < 1:
        raise ValueError("a transistor needs a finger")

    cont = rules["Cnt.a"]
    cont_act = rules["Cnt.c"]
    cont_gate = rules["Cnt.f"]
    pitch = finger_pitch(rules, length)
    act_width = 2 * cont_act + cont + fingers * pitch
    activ = canvas.rect("Activ", x, y, x + act_width, y + width)
    mos = Mos(activ=activ)

    # contact columns
    ys = []
    step = cont + rules["Cnt.b"]
    count = int((width - 2 * cont_act + rules["Cnt.b"]) / step + 1e-9)
    first = rules.snap(y + cont_act + (width - 2 * cont_act - (count * step - rules["Cnt.b"])) / 2, up=False)
    ys = [round(first + i * step, 6) for i in range(count)]
    for column in range(fingers + 1):
        cx = round(x + cont_act + column * pitch, 6)
        for cy in ys:
            canvas.rect("Cont", cx, cy, cx + cont, cy + cont)
        side = max(rules["M1.c"], ((column_metal or 0) - cont) / 2)
        metal = Box(cx - side, ys[0] - rules["M1.c1"], cx + cont + side, ys[-1] + cont + rules["M1.c1"])
        mos.columns.append(canvas.box("Metal1", metal))

    # gates and their bar
    bar_y0 = y + width + rules["Gat.c"]
    bar_y1 = bar_y0 + cont + 2 * rules["Cnt.d"]
    for finger in range(fingers):
        gx = round(x + cont_act + cont + cont_gate + finger * pitch, 6)
        mos.gates.append(canvas.rect("GatPoly", gx, y - rules["Gat.c"], gx + length, bar_y0))
    mos.gate_bar = canvas.rect("GatPoly", mos.gates[0].x0, bar_y0, mos.gates[-1].x1, bar_y1)
    cy = bar_y0 + rules["Cnt.d"]
    for gate in mos.gates:
        cx = rules.snap(gate.cx - cont / 2, up=False)
        canvas.rect("Cont", cx, cy, cx + cont, cy + cont)
    side = max(rules["M1.c"], ((column_metal or 0) - cont) / 2)
    mos.gate_metal = canvas.rect("Metal1", mos.gate_bar.x0, cy - side, mos.gate_bar.x1, cy + cont + side)

    reach = max(rules["TGO.a"], rules["TGO.c"])
    drawn = activ.union(mos.gate_bar).union(mos.gates[0])
    mos.oxide = canvas.box("ThickGateOx", drawn.grow(reach))
    return mos
