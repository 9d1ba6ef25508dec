"""Model bench operating-point check tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import model as model_bench  # noqa: E402

FILTER = {"cm_s1": 0.4153, "cm_s2": 0.3987, "cm_bp": 0.3987, "cm_lp": 0.3986}


def printed(**changes):
    values = dict(FILTER, cm_ol1_in=0.4153, cm_ol1_out=0.3987, cm_ol2_in=0.3987, cm_ol2_out=0.3986)
    values.update(changes)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value!r}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_matching_operating_points_pass():
    model_bench.check_operating_points(printed(cm_ol1_in=0.4153 + 0.0009, cm_ol2_out=0.3986 - 0.0009))


@pytest.mark.parametrize("name, value", [("cm_ol1_in", 0.4153 + 0.002), ("cm_ol1_out", 0.3987 - 0.002),
                                         ("cm_ol2_in", 0.3987 - 0.002), ("cm_ol2_out", 0.3986 + 0.002)])
def test_each_common_mode_off_by_2_mv_fails(name, value):
    with pytest.raises(benchlib.BenchError, match="mV from the filter's"):
        model_bench.check_operating_points(printed(**{name: value}))


def test_filter_level_moved_fails_too():
    with pytest.raises(benchlib.BenchError, match="op-amp 1 input"):
        model_bench.check_operating_points(printed(cm_s1=0.3987))


def test_missing_or_garbled_line_fails():
    with pytest.raises(benchlib.BenchError, match="printed no cm_ol2_out"):
        model_bench.check_operating_points(printed(cm_ol2_out=None))
    with pytest.raises(ValueError):
        model_bench.check_operating_points(printed().replace("cm_lp = 0.3986", "cm_lp = nan?"))
    with pytest.raises(benchlib.BenchError, match="printed cm_lp = nan"):
        model_bench.check_operating_points(printed().replace("cm_lp = 0.3986", "cm_lp = nan"))
