from . import capbank3

CELLS = {capbank3.NAME: capbank3}
