"""Fast trim search tests: the same pair as pick() over the whole walk, from fewer sweeps"""

import csv
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim"
RECORDED = sorted(CASES.glob("*.csv"))


def read_table(path):
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(lines):
        pair = (int(row["code1"]), int(row["code2"]))
        table[pair] = (*pair, float(row["f0_hz"]), float(row["q"]), float(row["peak_db"]))
    return table


def model_table(scale, a=6.41):
    """f0 = A / sqrt((code1 + a) (code2 + a)), with A set so that (c, c) meets 12 kHz at c = scale."""
    amplitude = 12e3 * (scale + a)
    return {pair: (*pair, amplitude / math.sqrt((pair[0] + a) * (pair[1] + a)),
                   10 * math.sqrt((pair[0] + a) / (pair[1] + a)), 0.0) for pair in trim.pairs("both")}


def sweeper(table, calls=None):
    def sweep(pairs):
        if calls is not None:
            calls.append(list(pairs))
        return {pair: table[pair] for pair in pairs}
    return sweep


def walk_pick(table):
    rows = [row for row in table.values() if row is not None]
    return trim.pick([row[:4] for row in rows])[:2]


def test_recorded_tables_are_there():
    names = {path.stem for path in RECORDED}
    print(f"{len(names)} recorded tables: {', '.join(sorted(names))}")
    assert any("sample" in name for name in names)
    for corner in ("typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_125C"):
        assert corner in names


@pytest.mark.parametrize("path", RECORDED, ids=[path.stem for path in RECORDED])
def test_recorded_table_same_pair_in_eight_sweeps(path):
    table = read_table(path)
    assert len(table) == 46
    row, swept = trim.search(sweeper(table))
    print(f"{path.stem}: walk {walk_pick(table)}, search {row[:2]} from {len(swept)} sweeps")
    assert row[:2] == walk_pick(table)
    assert row == table[row[:2]]
    assert len(swept) <= trim.SWEEP_BUDGET
    assert len(set(swept)) == len(swept)


@pytest.mark.parametrize("scale", [-3.0, -0.2, 0.0, 0.3, 2.6, 7.5, 7.74, 14.7, 15.0, 18.0])
def test_model_tables_same_pair(scale):
    # scale below 0 or above 15 puts 12 kHz beyond a bank's end code
    table = model_table(scale)
    row, swept = trim.search(sweeper(table))
    print(f"scale {scale}: walk {walk_pick(table)}, search {row[:2]} from {len(swept)} sweeps")
    assert row[:2] == walk_pick(table)
    assert len(swept) <= trim.SWEEP_BUDGET


def test_prediction_on_end_codes():
    assert trim.predicted_sum(11e3, 8e3) == 0  # 12 kHz above f0 at (0, 0)
    assert trim.predicted_sum(16e3, 12.5e3) == 30  # 12 kHz below f0 at (15, 15)
    low = model_table(-2.0)
    assert trim.search(sweeper(low))[0][:2] == (0, 0)
    high = model_table(17.0)
    assert trim.search(sweeper(high))[0][:2] == (15, 15)


def test_prediction_from_known_bank():
    # a = 6.41: (0, 0) at 12 kHz (6.41 + 7) / 6.41, (15, 15) at 12 kHz (6.41 + 7) / 21.41, so 12 kHz at (7, 7)
    f_low, f_high = 12e3 * 13.41 / 6.41, 12e3 * 13.41 / 21.41
    assert trim.predicted_sum(f_low, f_high) == 14
    # the ends given the wrong way round must fail, not predict
    with pytest.raises(ValueError):
        trim.predicted_sum(f_high, f_low)


def test_wrong_prediction_still_finds_the_walk_pair():
    # f0 that falls with the code sum, but not as the two-end model says, so that the prediction misses
    table = {pair: (*pair, 16e3 - 400 * sum(pair) ** 1.3 / 3, 10.0, 0.0) for pair in trim.pairs("both")}
    predicted = trim.predicted_sum(table[(0, 0)][2], table[(15, 15)][2])
    row, swept = trim.search(sweeper(table))
    assert abs(sum(row[:2]) - predicted) > 1
    assert row[:2] == walk_pick(table)


def test_tie_beyond_the_first_sums_is_found():
    # two sums whose f0 differ by less than the tie window: the Q nearer 10 must win as in the walk
    table = model_table(7.0)
    best = table[(7, 7)]
    table[(7, 8)] = (7, 8, best[2] * (1 - 0.0004), 10.0, 0.0)
    table[(8, 7)] = (8, 7, best[2] * (1 - 0.0005), 10.2, 0.0)
    table[(7, 7)] = (7, 7, best[2], 11.0, 0.0)
    row, _ = trim.search(sweeper(table))
    assert row[:2] == walk_pick(table) == (7, 8)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_unequal_rows_in_both_orders(order):
    # the pick must not depend on which of the two pairs of one sum is swept first
    table = model_table(7.5)
    if order == "high_first":
        table = dict(reversed(list(table.items())))
    row, _ = trim.search(sweeper(table))
    assert row[:2] == walk_pick(table)


def test_missing_row_sweeps_the_whole_walk():
    table = model_table(7.0)
    table[(15, 15)] = None  # its peak outside the sweep
    calls = []
    row, swept = trim.search(sweeper(table, calls))
    assert row[:2] == walk_pick(table)
    assert len(swept) == 46


def test_f0_not_falling_sweeps_the_whole_walk():
    table = model_table(7.0)
    table[(7, 8)] = (7, 8, table[(6, 6)][2] * 1.01, 10.0, 0.0)
    row, swept = trim.search(sweeper(table))
    assert len(swept) == 46
    assert row[:2] == walk_pick(table)


def test_ends_the_wrong_way_sweep_the_whole_walk():
    table = model_table(7.0)
    table[(0, 0)], table[(15, 15)] = (0, 0, 9e3, 10.0, 0.0), (15, 15, 15e3, 10.0, 0.0)
    _, swept = trim.search(sweeper(table))
    assert len(swept) == 46


def test_sweep_that_drops_a_pair_fails():
    table = model_table(7.0)

    def sweep(pairs):
        return {pair: table[pair] for pair in pairs[1:]}
    with pytest.raises(ValueError):
        trim.search(sweep)


def test_garbled_row_fails():
    table = model_table(7.0)
    table[(7, 7)] = (7, 7, float("nan"), 10.0, 0.0)
    with pytest.raises(ValueError):
        trim.search(sweeper(table))
