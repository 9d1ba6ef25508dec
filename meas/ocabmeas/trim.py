"""Trim code search"""

import math
from numbers import Real

CODES = range(16)
TARGET_F0_HZ = 12e3
TARGET_Q = 10.0
TIE_TOLERANCE = 1e-3


def pairs(split="ahead"):
    """Code pairs (code1, code2) of the trim search.

    "ahead" gives the 31 pairs with code2 equal to code1 or one above it, "both"
    the 46 pairs with the codes equal or one apart either way.
    """
    if split == "ahead":
        return [(k, k) for k in CODES] + [(k, k + 1) for k in CODES[:-1]]
    if split == "both":
        result = []
        for k in CODES:
            result.append((k, k))
            if k + 1 in CODES:
                result += [(k, k + 1), (k + 1, k)]
        return result
    raise ValueError(f"split must be 'ahead' or 'both', got {split!r}")


def pick(table):
    """Choose the row (code1, code2, f0_hz, q) of the trim search.

    The row nearest 12 kHz wins. Rows whose f0 lies within 0.1 % of that row's
    count as tied, and among them the Q nearest 10 wins.
    """
    rows = [_checked(row) for row in table]
    if not rows:
        raise ValueError("empty trim table")
    codes = [(row[0], row[1]) for row in rows]
    if len(set(codes)) != len(codes):
        raise ValueError("a code pair appears twice in the trim table")

    # Nearest f0
    def f0_error(row):
        return abs(row[2] / TARGET_F0_HZ - 1)

    best = min(rows, key=f0_error)

    # Break ties on Q
    tied = [row for row in rows if abs(row[2] / best[2] - 1) < TIE_TOLERANCE]
    chosen = min(tied, key=lambda row: (abs(row[3] - TARGET_Q), f0_error(row)))
    return chosen[4]


def _checked(row):
    try:
        code1, code2, f0, q = row
    except (TypeError, ValueError):
        raise ValueError(f"trim row must be (code1, code2, f0_hz, q), got {row!r}") from None
    code1, code2 = _code(code1), _code(code2)
    if abs(code1 - code2) > 1:
        raise ValueError(f"codes {code1} and {code2} are neither equal nor one apart")
    for name, value in (("f0", f0), ("q", q)):
        if not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} of pair ({code1}, {code2}) must be finite and positive, got {value!r}")
    return (code1, code2, float(f0), float(q), row)


def _code(value):
    if isinstance(value, bool) or not isinstance(value, Real) or not float(value).is_integer():
        raise ValueError(f"trim code must be an integer, got {value!r}")
    if int(value) not in CODES:
        raise ValueError(f"trim code {value!r} outside 0..15")
    return int(value)
