"""Magic Tcl writers, one a cell."""

from .canvas import Canvas, LayoutError

__all__ = ["Canvas", "LayoutError"]
