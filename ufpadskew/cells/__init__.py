from . import bias, capbank3, capbank3_ring, cascode, doubler, doubler_ring

CELLS = {module.NAME: module for module in (capbank3, capbank3_ring, doubler, cascode, doubler_ring, bias)}
