import dataclasses

import pytest

from lervik_sizer.devices import OTA
from lervik_sizer.sizes import (MissingGroup, SizeError, Sizes, Transistor, check_choice, snap_down_nm, snap_nearest,
                                 snap_up)
from lervik_sizer.sizing.first_cut import FIRST_CUT


def pair(**changes):
    values = dict(group="input_pair", device="pfet_01v8", width=56.0, length=0.5, fingers=8, units=4)
    return Transistor(**values | changes)


def test_first_cut_lies_in_the_device_choice():
    assert check_choice(FIRST_CUT, OTA) == []


@pytest.mark.parametrize("width, expected", [(1.0, 1.0), (1.0001, 1.005), (0.1, 0.42), (2.2249, 2.225)])
def test_a_width_is_snapped_up_to_the_grid(width, expected):
    assert snap_up(width) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("value, expected", [(1.0, 1.0), (1.0024, 1.0), (1.0026, 1.005), (0.1, 0.1)])
def test_a_value_is_snapped_to_the_nearest_grid_point(value, expected):
    assert snap_nearest(value) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("value, expected", [(1000, 1000), (1004, 1000), (1004.9, 1000), (-3, -5)])
def test_a_length_in_nanometres_is_snapped_down_to_the_grid(value, expected):
    assert snap_down_nm(value) == expected


def test_width_on_the_finger_grid_is_taken():
    assert pair(width=56.04).finger_width == pytest.approx(7.005)


def test_width_just_off_the_finger_grid_is_refused():
    with pytest.raises(SizeError, match="does not divide into 8 fingers"):
        pair(width=56.035)


def test_fingers_that_do_not_fill_the_units_are_refused():
    with pytest.raises(SizeError, match="do not divide into 3 units"):
        pair(units=3)


def test_finger_just_under_the_narrowest_is_refused():
    assert pair(width=8 * 0.42).finger_width == pytest.approx(0.42)
    with pytest.raises(SizeError, match="narrower"):
        pair(width=8 * 0.415)


def test_length_off_the_grid_or_too_short_is_refused():
    with pytest.raises(SizeError):
        pair(length=0.502)
    with pytest.raises(SizeError):
        pair(length=0.145)


def test_a_device_outside_the_block_is_refused():
    with pytest.raises(SizeError, match="not a device"):
        pair(device="nfet_g5v0d10v5")


def test_length_outside_the_choice_is_reported():
    longer = Sizes(tuple(dataclasses.replace(one, length=1.05) if one.group.startswith("input_pair") else one
                         for one in FIRST_CUT.transistors))
    lines = check_choice(longer, OTA)
    assert lines == ["input_pair has L = 1.05 um, outside 0.5 to 1 um", "input_pair_dummy has L = 1.05 um, outside 0.5 to 1 um"]


def test_dummy_must_match_its_device():
    with pytest.raises(SizeError, match="dummy"):
        FIRST_CUT.replaced("input_pair_dummy", length=1.0)


def test_missing_group_is_named():
    with pytest.raises(MissingGroup, match="sink_cmfb"):
        FIRST_CUT.without("sink_cmfb")["sink_cmfb"]
