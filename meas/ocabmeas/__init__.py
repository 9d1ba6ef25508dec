"""OCAB bench measurements"""

from . import ac, flow, io, loop, model, noise, results, spectrum, strings, supply, tones, trim

__all__ = ["ac", "flow", "io", "loop", "model", "noise", "results", "spectrum", "strings", "supply", "tones", "trim"]
