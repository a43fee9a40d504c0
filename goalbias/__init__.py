# goalbias

from .cell import Cell
from .primitives.mirror import mirror
from .primitives.pair import pair
from .primitives.resistor import resistor
from .primitives.ring import ring
from .requests import RequestError

__all__ = ["Cell", "RequestError", "mirror", "pair", "resistor", "ring"]
