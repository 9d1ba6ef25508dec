"""Trim pick tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.trim import pairs, pick  # noqa: E402


def bank_table(split="ahead", f_zero_code=13.8e3):
    # Each code adds 4.5 % to its bank, so f0 falls as 1/sqrt(C1 C2)
    rows = []
    for code1, code2 in pairs(split):
        c1, c2 = 1 + 0.045 * code1, 1 + 0.045 * code2
        rows.append((code1, code2, f_zero_code / math.sqrt(c1 * c2), 10 * math.sqrt(c1 / c2)))
    return rows


def test_pair_lists():
    ahead, both = pairs(), pairs("both")
    print(f"{len(ahead)} pairs ahead, {len(both)} pairs both ways")
    assert len(ahead) == 31 and len(set(ahead)) == 31
    assert ahead[:3] == [(0, 0), (1, 1), (2, 2)]
    assert ahead[15:18] == [(15, 15), (0, 1), (1, 2)]
    assert ahead[-1] == (14, 15)
    assert len(both) == 46 and len(set(both)) == 46
    assert both[:5] == [(0, 0), (0, 1), (1, 0), (1, 1), (1, 2)]
    assert both[-1] == (15, 15)
    with pytest.raises(ValueError):
        pairs("behind")


@pytest.mark.parametrize("split", ["ahead", "both"])
def test_nearest_f0_in_full_table(split):
    table = bank_table(split)
    chosen = pick(table)
    best_error = min(abs(row[2] / 12e3 - 1) for row in table)
    print(f"{split}: pair ({chosen[0]}, {chosen[1]}) at {chosen[2]:.1f} Hz, Q {chosen[3]:.3f}")
    assert abs(chosen[2] / 12e3 - 1) == best_error
    assert chosen in table


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_f0_either_side(reverse):
    table = [(5, 5, 11900.0, 10.0), (5, 6, 12050.0, 10.4)]
    if reverse:
        table.reverse()
    assert pick(table)[:2] == (5, 6)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("q_near, q_far, winner", [(10.1, 10.6, (7, 8)), (10.6, 10.1, (7, 7))])
def test_tie_goes_to_q(reverse, q_near, q_far, winner):
    # 12 kHz pair (7, 7) and its neighbour 0.06 % away are tied
    table = [(7, 7, 12002.0, q_far), (7, 8, 12009.0, q_near), (6, 7, 12400.0, 10.0)]
    if reverse:
        table.reverse()
    chosen = pick(table)
    print(f"tie: pair ({chosen[0]}, {chosen[1]}) with Q {chosen[3]}")
    assert chosen[:2] == winner


@pytest.mark.parametrize("reverse", [False, True])
def test_no_tie_beyond_tolerance(reverse):
    # 0.15 % apart, so the nearer f0 wins despite its Q
    table = [(7, 7, 12002.0, 11.0), (7, 8, 12020.0, 10.0)]
    if reverse:
        table.reverse()
    assert pick(table)[:2] == (7, 7)


@pytest.mark.parametrize(
    "table, message",
    [
        ([], "empty"),
        ([(16, 15, 12e3, 10.0)], "outside"),
        ([(0, -1, 12e3, 10.0)], "outside"),
        ([(3, 5, 12e3, 10.0)], "neither equal nor one apart"),
        ([(3, 3, math.nan, 10.0)], "f0"),
        ([(3, 3, math.inf, 10.0)], "f0"),
        ([(3, 3, 12e3, math.nan)], "q"),
        ([(3, 3, 12e3, 10.0), (3, 3, 12.1e3, 10.0)], "twice"),
        ([(3, 3.5, 12e3, 10.0)], "integer"),
        ([(3, 3, 12e3)], "code1, code2, f0_hz, q"),
    ],
)
def test_bad_table(table, message):
    with pytest.raises(ValueError, match=message):
        pick(table)
