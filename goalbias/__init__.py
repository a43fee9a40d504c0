# goalbias

from .cell import Cell
from .primitives.mirror import mirror
from .primitives.ring import ring
from .requests import RequestError

__all__ = ["Cell", "RequestError", "mirror", "ring"]
