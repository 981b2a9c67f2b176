import pytest

from crisp_rail.catalog import CELLS, HBT_PAIRS
from crisp_rail.primitives import GuardRing, HbtPair, RingedMos

PAIR = dict(name="p", ratio=(1, 8), placement=("BBB", "BAB", "BBB"))


def pair(**changes):
    return HbtPair(**{**PAIR, **changes})


def test_catalog_builds():
    assert len(HBT_PAIRS) == 3
    assert len({cell.name for cell in CELLS}) == len(CELLS)


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(ratio=(2, 7), placement=("BBBBBBB", "AABBBBB")), "whole number"),
        (dict(placement=("BBB", "BAB", "BBD")), "not the ratio"),
        (dict(placement=("BBB", "BXB", "BBB")), "unknown unit X"),
        (dict(placement=("BBB", "BAB", "BBBB")), "same length"),
        (dict(placement=()), "tuple of rows"),
        (dict(placement=["BBB", "BAB", "BBB"]), "must be tuple"),
        (dict(ratio=(0, 8)), "positive whole"),
        (dict(ratio=(1.0, 8)), "positive whole"),
        (dict(device="nokit_npn"), "unknown"),
        (dict(ring_width=0.302), "grid"),
        (dict(ring_width=0.295), "below 0.3 um"),
        (dict(ring_gap=0.205), "Act.b"),
        (dict(name="3x"), "letter"),
    ],
)
def test_hbt_pair_rejects(changes, words):
    with pytest.raises(ValueError, match=words) as error:
        pair(**changes)
    field = next(iter(changes))
    assert f"HbtPair.{field}" in str(error.value)


def test_hbt_pair_limits_pass():
    pair(ring_width=0.3, ring_gap=0.21)
    pair(ratio=(1, 1), placement=("BA",))


def test_hbt_pair_netlist():
    text = pair().spice()
    assert text.count("npn13G2") == 10
    assert ".subckt p ca cb b ea eb vss" in text
    assert text.count(" ca b ea vss npn13G2") == 1
    assert text.count(" cb b eb vss npn13G2") == 8


def test_dummies_tied_off():
    text = HBT_PAIRS[1].spice()
    assert text.count("vss vss vss vss npn13G2") == 16


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(kind="nokit_tap"), "unknown"),
        (dict(width=0.295), "below"),
        (dict(width=0.303), "grid"),
        (dict(box=(0.0, 0.0, 0.0, 2.0)), "x1 must exceed"),
        (dict(box=(0.0, 0.0, 2.0)), "x0, y0, x1, y1"),
        (dict(box=(0.0, 0.001, 2.0, 2.0)), "grid"),
    ],
)
def test_guard_ring_rejects(changes, words):
    ring = dict(kind="ptap1", box=(0.0, 0.0, 2.0, 2.0), width=0.3)
    with pytest.raises(ValueError, match=words):
        GuardRing(**{**ring, **changes})


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(w=0.145), "minimum W"),
        (dict(l=0.125), "minimum L"),
        (dict(w=1.002), "grid"),
        (dict(margin=0.495), "gate contact"),
        (dict(kind="ntap2"), "unknown"),
    ],
)
def test_ringed_mos_rejects(changes, words):
    device = dict(name="r", kind="ptap1", w=1.0, l=0.5, ring_width=0.3, margin=0.6)
    with pytest.raises(ValueError, match=words):
        RingedMos(**{**device, **changes})
    RingedMos(**{**device, "w": 0.15, "l": 0.13, "margin": 0.5})
