"""OCAB bench measurements"""

from . import ac, io, loop, noise, spectrum, supply, trim

__all__ = ["ac", "io", "loop", "noise", "spectrum", "supply", "trim"]
