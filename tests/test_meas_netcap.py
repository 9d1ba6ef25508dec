"""Extracted net capacitance tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas import netcap  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "netlists"
TWINS = {"inp": "inn", "outp": "outn"}


def caps():
    return netcap.capacitors(CASES / "caps_extracted.spice", "ocab_opamp")


# Known answers

def test_capacitors_of_the_named_cell_only():
    found = caps()
    print(f"{len(found)} capacitors read")
    assert len(found) == 6
    assert ("inn", "vss", pytest.approx(4e-15)) in found


def test_suffixes():
    assert netcap.parse_value("2.5f") == pytest.approx(2.5e-15)
    assert netcap.parse_value("0.3p") == pytest.approx(0.3e-12)
    assert netcap.parse_value("1e-15") == pytest.approx(1e-15)


def test_totals_count_each_capacitor_on_both_nets():
    totals = netcap.totals(caps())
    assert totals["inp"] == pytest.approx(19.5e-15)
    assert totals["inn"] == pytest.approx(6e-15)
    assert totals["outn"] == pytest.approx(10e-15)
    assert totals["vss"] == pytest.approx(14e-15)


def test_parallel_capacitors_add():
    assert netcap.coupling(caps())[frozenset(("inp", "outn"))] == pytest.approx(9.5e-15)


def test_each_coupling_faces_its_mirror_image_once():
    rows = netcap.mirror_pairs(caps(), TWINS)
    facing = {}
    for nets, value, image, image_value in rows:
        assert nets not in facing and image not in facing
        facing[nets], facing[image] = (value, image_value), (image_value, value)
    assert facing[("inp", "outn")] == pytest.approx((9.5e-15, 2e-15))
    assert facing[("inp", "vss")] == pytest.approx((10e-15, 4e-15))
    # a coupling between twins is its own image and is not listed
    assert ("outn", "outp") not in facing


def test_mirror_pairs_in_both_orders():
    swapped = {"inn": "inp", "outn": "outp"}
    one = {frozenset((row[0], row[2])): {row[1], row[3]} for row in netcap.mirror_pairs(caps(), TWINS)}
    other = {frozenset((row[0], row[2])): {row[1], row[3]} for row in netcap.mirror_pairs(caps(), swapped)}
    assert one == other


# Bad inputs

def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a capacitance"):
        netcap.capacitors(CASES / "caps_garbled.spice", "ocab_opamp")


def test_subcircuit_without_ends_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        netcap.capacitors(CASES / "caps_no_ends.spice", "ocab_opamp")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        netcap.capacitors(CASES / "caps_extracted.spice", "ocab_bias")


def test_missing_file_fails():
    with pytest.raises(ValueError, match="cannot be read"):
        netcap.capacitors(CASES / "no_such.spice", "ocab_opamp")
