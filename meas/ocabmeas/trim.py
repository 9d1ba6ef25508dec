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


# The fast search
#
# Every pair whose codes sum to s + 1 holds at least the capacitance of every pair whose codes sum
# to s, in both banks, so f0 falls with the sum of the codes along the walk. Pairs below the lowest
# sum swept then lie above the highest f0 swept there, and pairs above the highest sum below the
# lowest f0 swept there. Once both bounds lie further from 12 kHz than the best row swept, and
# outside its tie window, no pair left out could be picked from the whole table.

FIRST_PAIRS = ((0, 0), (15, 15))
SWEEP_BUDGET = 8


def code_sum_pairs(total):
    """The pairs of the walk whose codes add up to total."""
    return [pair for pair in pairs("both") if sum(pair) == total]


def predicted_sum(f_low_codes, f_high_codes, top=CODES[-1]):
    """The code sum nearest 12 kHz from f0 at (0, 0) and at (top, top).

    f0 = A / sqrt((code1 + a) (code2 + a)), where a is C0 over one unit, so the two ends
    give a and A, and the equal pair (c, c) meets 12 kHz at c = A / 12 kHz - a.
    """
    ratio = f_low_codes / f_high_codes
    if not math.isfinite(ratio) or ratio <= 1:
        raise ValueError(f"f0 at ({top}, {top}) is not below f0 at (0, 0): {f_high_codes!r}, {f_low_codes!r}")
    a = top / (ratio - 1)
    code = f_low_codes * a / TARGET_F0_HZ - a
    return min(max(round(2 * code), 0), 2 * top)


def search(sweep):
    """The row that pick() chooses from the whole walk, and the pairs swept to find it.

    sweep(pairs) returns {pair: row} for the pairs asked, a row being (code1, code2, f0_hz, q,
    ...) or None where the peak lies outside the sweep. The ends of the walk predict the code
    sum, the pairs of that sum and of each sum beside it confirm it, and further sums are added
    until the bounds above hold. Where a row is missing or f0 does not fall with the code sum,
    the rest of the walk is swept, so that the answer is always pick() over the whole table.
    """
    walk = pairs("both")
    rows = {}
    order = []

    def take(wanted):
        wanted = [pair for pair in wanted if pair not in rows]
        if not wanted:
            return
        got = sweep(wanted)
        missing = [pair for pair in wanted if pair not in got]
        if missing:
            raise ValueError(f"the sweep gave no row for {missing}")
        rows.update({pair: got[pair] for pair in wanted})
        order.extend(wanted)

    def whole_walk():
        take(walk)
        table = [rows[pair] for pair in walk if rows[pair] is not None]
        return _pick_row(table), order

    take(FIRST_PAIRS)
    if any(rows[pair] is None for pair in FIRST_PAIRS):
        return whole_walk()
    try:
        low, high = (predicted_sum(rows[FIRST_PAIRS[0]][2], rows[FIRST_PAIRS[1]][2]),) * 2
    except ValueError:
        return whole_walk()
    low, high = max(low - 1, 0), min(high + 1, 2 * CODES[-1])
    while True:
        for total in range(low, high + 1):
            take(code_sum_pairs(total))
        swept = [rows[pair] for pair in walk if pair in rows]
        if any(row is None for row in swept) or not _falls_with_sum(swept):
            return whole_walk()
        best = _pick_row(swept)
        below = low == 0 or _bound_clear(max(row[2] for row in swept if sum(row[:2]) == low), best)
        above = high == 2 * CODES[-1] or _bound_clear(min(row[2] for row in swept if sum(row[:2]) == high), best)
        if below and above:
            return best, order
        low, high = (low if below else low - 1), (high if above else high + 1)


def _pick_row(table):
    best = pick([row[:4] for row in table])
    return next(row for row in table if tuple(row[:2]) == tuple(best[:2]))


def _bound_clear(bound, best):
    """Whether every f0 beyond the bound lies further from 12 kHz than the best row, and out of its tie window."""
    error = abs(best[2] / TARGET_F0_HZ - 1)
    if bound >= best[2]:
        return bound / TARGET_F0_HZ - 1 > error and bound / best[2] - 1 >= TIE_TOLERANCE
    return 1 - bound / TARGET_F0_HZ > error and 1 - bound / best[2] >= TIE_TOLERANCE


def _falls_with_sum(rows):
    """Whether each row's f0 lies below that of every row with a smaller code sum."""
    by_sum = {}
    for row in rows:
        by_sum.setdefault(sum(row[:2]), []).append(row[2])
    sums = sorted(by_sum)
    return all(max(by_sum[b]) < min(by_sum[a]) for a, b in zip(sums, sums[1:]))
