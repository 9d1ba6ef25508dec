"""Net capacitance of an extracted netlist"""

import re

from .io import read_text

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?$", re.IGNORECASE)


def parse_value(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(f"not a capacitance: {text!r}")
    number, suffix = found.groups()
    return float(number) * SUFFIXES.get(suffix.lower(), 1.0)


def capacitors(path, cell):
    """(net, net, farads) of every capacitor line in one subcircuit of a netlist."""
    text = read_text(path)
    inside = False
    found = []
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == cell
            continue
        if fields[0].lower().startswith(".ends"):
            if inside:
                return found
            continue
        if inside and fields[0][0] in "Cc":
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: capacitor line with {len(fields)} fields")
            found.append((fields[1], fields[2], parse_value(fields[3])))
    raise ValueError(f"{path}: no complete subcircuit {cell}")


def totals(caps):
    """Total capacitance on each net, every capacitor counted on both its nets."""
    result = {}
    for first, second, value in caps:
        if first == second:
            continue
        result[first] = result.get(first, 0.0) + value
        result[second] = result.get(second, 0.0) + value
    return result


def coupling(caps):
    """Capacitance between each unordered pair of nets, parallel capacitors added."""
    result = {}
    for first, second, value in caps:
        if first == second:
            continue
        key = frozenset((first, second))
        result[key] = result.get(key, 0.0) + value
    return result


def mirror_pairs(caps, mirror):
    """Each coupling against its mirror image, as (nets, value, mirrored nets, mirrored value).

    mirror maps each net of one half to its twin; nets missing from it map to themselves.
    Each coupling and its mirror image appear once.
    """
    table = coupling(caps)
    twin = {**mirror, **{b: a for a, b in mirror.items()}}
    seen = set()
    rows = []
    for key, value in sorted(table.items(), key=lambda item: sorted(item[0])):
        image = frozenset(twin.get(net, net) for net in key)
        if key in seen or image == key:
            continue
        seen.update((key, image))
        rows.append((tuple(sorted(key)), value, tuple(sorted(image)), table.get(image, 0.0)))
    return rows

