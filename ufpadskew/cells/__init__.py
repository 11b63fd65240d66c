from . import bias, capbank3, capbank3_ring

CELLS = {module.NAME: module for module in (capbank3, capbank3_ring, bias)}
