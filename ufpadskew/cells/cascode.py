from . import doubler

NAME = "ufp_cascode"
PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "A_N": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "B2": ("INPUT", "SIGNAL"),
    "B1": ("INPUT", "SIGNAL"),
    "B0": ("INPUT", "SIGNAL"),
    "VB": ("INPUT", "SIGNAL"),
    "IBIAS": ("INPUT", "SIGNAL"),
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}
KPEX = True
VARIANT = doubler.plain_cascode()


def draw(rules=None, io=None, layout=None):
    return doubler.draw(rules, io, layout, VARIANT)
