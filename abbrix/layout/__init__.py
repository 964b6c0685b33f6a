"""Layout generators and the placer and router of a cell."""

from .canvas import Canvas
from .devices import mim, mos, tie, via_stack
from .place import Result, draw

__all__ = ["Canvas", "Result", "draw", "mim", "mos", "tie", "via_stack"]
