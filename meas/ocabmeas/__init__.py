"""OCAB bench measurements"""

from . import ac, capbank, flow, io, loop, model, noise, results, spectrum, strings, supply, tones, trim

__all__ = ["ac", "capbank", "flow", "io", "loop", "model", "noise", "results", "spectrum", "strings", "supply",
           "tones", "trim"]
