"""wrdata reader tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.io import read_wrdata, require  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "meas"
HEADER = " frequency       v(out)          v(out)          gain_db        \n"


def write(folder, text):
    path = folder / "case.txt"
    path.write_text(text)
    return path


def test_ac_layout_from_ngspice():
    data = read_wrdata(CASES / "rc_ac.txt")
    print("ac vectors:", list(data))
    assert list(data) == ["frequency", "v(out)", "gain_db", "i(v1)"]

    # Compare with the RC pole
    frequency, v_out, gain_db, i_v1 = require(data, "frequency", "v(out)", "gain_db", "i(v1)")
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert frequency.dtype == float and gain_db.dtype == float
    assert np.iscomplexobj(v_out) and np.iscomplexobj(i_v1)
    assert len(frequency) == 16
    assert np.allclose(v_out, expected, rtol=0, atol=1e-8)
    assert np.allclose(gain_db, 20 * np.log10(np.abs(expected)), rtol=0, atol=1e-6)

    # Check the source current sign
    assert np.allclose(i_v1, -(1 - expected) / 1e3, rtol=0, atol=1e-11)


def test_tran_layout_from_ngspice():
    data = read_wrdata(CASES / "rc_tran.txt")
    print("tran vectors:", list(data))
    assert list(data) == ["time", "v(in)", "v(out)"]
    time, v_in = require(data, "time", "V(IN)")
    assert all(vector.dtype == float for vector in data.values())
    assert np.all(np.diff(time) > 0)
    assert np.allclose(v_in[time <= 1e-9], time[time <= 1e-9] / 1e-9, atol=1e-8)


def test_require_reports_missing_vector():
    data = read_wrdata(CASES / "rc_ac.txt")
    with pytest.raises(ValueError, match="v\\(nope\\)"):
        require(data, "frequency", "v(nope)")


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, text))


def test_header_without_rows(tmp_path):
    with pytest.raises(ValueError, match="without data"):
        read_wrdata(write(tmp_path, HEADER))


def test_missing_header(tmp_path):
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, " 1.0e+03  1.0  0.0  0.0\n"))


@pytest.mark.parametrize(
    "row, message",
    [
        (" 1.0e+03  1.0 -0.5  x.5\n", "non-numeric"),
        (" 1.0e+03  1.0 -0.5\n", "3 columns"),
        (" 1.0e+03  1.0 -0.5  0.0  7.0\n", "5 columns"),
        (" 1.0e+03  nan -0.5  0.0\n", "non-finite"),
        (" 1.0e+03  1.0 -inf  0.0\n", "non-finite"),
    ],
)
def test_garbled_row(tmp_path, row, message):
    text = HEADER + " 1.0e+02  1.0 -0.1  0.0\n" + row
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


def test_header_without_single_scale(tmp_path):
    text = " frequency v(a) v(a) frequency v(b) v(b)\n 1 1 0 1 1 0\n"
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, text))
