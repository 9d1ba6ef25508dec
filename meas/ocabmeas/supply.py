"""Supply current ratios"""

import math
from numbers import Real


def idd_ratio(i_ref, i_after, i_floating):
    """Whichever of i_after/i_ref and i_floating/i_ref lies further from 1 on a log scale."""
    i_ref = _current("i_ref", i_ref)
    ratios = [_current("i_after", i_after) / i_ref, _current("i_floating", i_floating) / i_ref]
    return _furthest(ratios)


def branch_ratios(ref_list, test_list):
    """The per-branch ratio test/ref that lies furthest from 1 on a log scale."""
    ref_list, test_list = list(ref_list), list(test_list)
    if not ref_list:
        raise ValueError("no branches")
    if len(ref_list) != len(test_list):
        raise ValueError(f"{len(ref_list)} reference branches against {len(test_list)} test branches")
    ratios = [
        _current(f"test branch {index}", test) / _current(f"reference branch {index}", ref)
        for index, (ref, test) in enumerate(zip(ref_list, test_list))
    ]
    return _furthest(ratios)


def _furthest(ratios):
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def _current(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name}: not a number ({value!r})")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: current must be finite and positive, got {value!r}")
    return float(value)
