TEXT_LAYERS = {
    "Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text",
    "Metal4": "Metal4.text", "Metal5": "Metal5.text", "TopMetal1": "TopMetal1.text",
}


def pin_label(canvas, metal, name, box):
    """port label on the metal's text layer (datatype 25), at the centre of a drawn shape"""
    canvas.text(TEXT_LAYERS[metal], name, box.cx, box.cy)
