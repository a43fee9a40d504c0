# goalbias

from .cell import Cell
from .primitives.mim import mim
from .primitives.mirror import mirror
from .primitives.pair import pair
from .primitives.pnp import pnp
from .primitives.resistor import resistor
from .primitives.ring import ring
from .requests import RequestError

__all__ = ["Cell", "RequestError", "mim", "mirror", "pair", "pnp", "resistor", "ring"]
