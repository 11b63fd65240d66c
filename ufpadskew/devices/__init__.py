from .canvas import Box, Canvas
from .cmim import cap_cmim, cmim_capacitance
from .mos import nmos_hv
from .tap import ptap_strip
from .via import via_stack, METALS
from .label import pin_label

__all__ = [
    "Box", "Canvas", "cap_cmim", "cmim_capacitance", "nmos_hv", "ptap_strip",
    "via_stack", "METALS", "pin_label",
]
