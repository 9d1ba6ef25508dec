"""Resistor string ratios"""

import cmath
import math
import re
from typing import NamedTuple

DESIGN_R2_R3 = 9.5


class Half(NamedTuple):
    name: str
    ratio: float
    error_pct: float
    phase_deg: float


def admittance(current, drive):
    """Current into a summing node over the drive step that caused it."""
    current, drive = complex(current), complex(drive)
    if not (cmath.isfinite(current) and cmath.isfinite(drive)):
        raise ValueError(f"non-finite current {current} or drive {drive}")
    if drive == 0:
        raise ValueError("zero drive")
    return current / drive


def string_ratio(long_admittance, short_admittance):
    """Transfer impedance of the long string over that of the short one, as a complex number."""
    long_admittance, short_admittance = complex(long_admittance), complex(short_admittance)
    for name, value in (("long string", long_admittance), ("short string", short_admittance)):
        if not cmath.isfinite(value) or value == 0:
            raise ValueError(f"{name}: admittance {value} is zero or not finite")
        if value.real <= 0:
            raise ValueError(f"{name}: admittance {value} draws no current into the summing node")
    return short_admittance / long_admittance


def half(name, dc_long, dc_short, ac_long, ac_short, design=DESIGN_R2_R3):
    """DC ratio, its error against the design and the phase of the AC ratio for one half."""
    dc = string_ratio(dc_long, dc_short)
    # A DC ratio keeps no imaginary part, so one that has it came from the wrong analysis
    if abs(dc.imag) > 1e-9 * abs(dc.real):
        raise ValueError(f"{name}: DC ratio {dc} is not real")
    ac = string_ratio(ac_long, ac_short)
    return Half(name, dc.real, 100 * abs(dc.real / design - 1), math.degrees(cmath.phase(ac)))


def worst(halves):
    """The half furthest from the design ratio and the half with the larger phase, in that order."""
    halves = list(halves)
    if not halves:
        raise ValueError("no halves")
    return max(halves, key=lambda item: item.error_pct), max(halves, key=lambda item: abs(item.phase_deg))


LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def printed(text, *names):
    """Values printed by ngspice as 'name = value', each exactly once, in the order asked."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}: not a number ({value!r})") from None
        if not math.isfinite(number):
            raise ValueError(f"{name}: non-finite value {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    return tuple(found[name] for name in names)
