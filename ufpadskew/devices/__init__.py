from .canvas import Box, Canvas
from .cmim import cap_cmim, cmim_capacitance
from .antenna import Diode, dantenna, dpantenna
from .mos import nmos_hv
from .nmos import Nmos, nmos_tied
from .pmos import Pmos, pmos_hv
from .npn13g2 import Npn13g2, Terminal, label_terminals, npn13g2, place_npn13g2
from .tap import ptap_strip
from .rppd import Rppd, rppd
from .rsil import Rsil, rsil, rsil_row
from .ties import Tie, ntap_strip
from .via import via_stack, METALS
from .label import pin_label

__all__ = [
    "Box", "Canvas", "cap_cmim", "cmim_capacitance", "nmos_hv", "ptap_strip",
    "via_stack", "METALS", "pin_label",
    "Pmos", "pmos_hv", "Nmos", "nmos_tied", "Rppd", "rppd", "Diode", "dantenna", "dpantenna", "Tie", "ntap_strip",
    "Rsil", "rsil", "rsil_row",
    "Npn13g2", "Terminal", "npn13g2", "place_npn13g2", "label_terminals",
]
