
def ptap_strip(canvas, x0, x1, y, height=None):
    """substrate tie along x: P+ Activ under pSD, a contact row and Metal1"""
    rules = canvas.rules
    cont = rules["Cnt.a"]
    height = height or cont + 2 * rules["Cnt.c"]
    activ = canvas.rect("Activ", x0, y, x1, y + height)
    canvas.box("pSD", activ.grow(max(rules["pSD.c1"], rules["Cnt.g2"] - rules["Cnt.c"])))
    step = cont + rules["Cnt.b"]
    count = int((activ.width - 2 * rules["Cnt.c"] + rules["Cnt.b"]) / step + 1e-9)
    first = rules.snap(x0 + (activ.width - (count * step - rules["Cnt.b"])) / 2, up=False)
    cy = rules.snap(y + (height - cont) / 2, up=False)
    for i in range(count):
        cx = round(first + i * step, 6)
        canvas.rect("Cont", cx, cy, cx + cont, cy + cont)
    metal = canvas.box("Metal1", activ)
    return {"activ": activ, "metal": metal}
