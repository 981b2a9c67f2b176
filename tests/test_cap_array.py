import re

import pytest

from crisp_rail.primitives.cap_array import SIZES, CapArray, unit_capacitance

ARRAY = dict(name="c", unit=6.5, rows=2, columns=3, dummies=1)


def array(**changes):
    return CapArray(**{**ARRAY, **changes})


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(unit=1.135), "cmim_minLW"),
        (dict(unit=1.14), "TM1.a"),
        (dict(unit=1.835), "TM1.a"),
        (dict(unit=6.502), "grid"),
        (dict(unit=73.0), "cmim_maxC"),
        (dict(unit="6.5u"), "must be int or float"),
        (dict(unit=True), "must be int or float"),
        (dict(rows=0), "at least one"),
        (dict(columns=-2), "at least one"),
        (dict(rows=2.0), "must be int"),
        (dict(columns=True), "must be int"),
        (dict(dummies=-1), "0 or more"),
        (dict(dummies=1.0), "must be int"),
        (dict(name="4x4"), "letter"),
    ],
)
def test_cap_array_rejects(changes, words):
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        array(**changes)
    field = next(iter(changes))
    assert f"CapArray.{field}" in str(error.value)


def test_cap_array_limits_pass():
    array(unit=1.84)
    array(unit=72.95)
    array(rows=1, columns=1, dummies=0)


def test_sizes():
    assert [size.name for size in SIZES] == ["cap_array_1x1", "cap_array_2x2", "cap_array_4x4"]
    assert [(size.rows, size.columns) for size in SIZES] == [(1, 1), (2, 2), (4, 4)]
    assert all(size.dummies >= 1 for size in SIZES[1:])


def test_hand_capacitance():
    # 1.5 fF/um2 and 0.04 fF/um from the kit's cmim_caspec and cmim_cpspec
    assert unit_capacitance(6.5) == pytest.approx(63.375 + 1.04)
    assert SIZES[2].capacitance == pytest.approx(1030.64)
    assert SIZES[2].capacitance == pytest.approx(1000, rel=0.05)


@pytest.mark.parametrize("size, active, dummies", [(SIZES[0], 1, 0), (SIZES[1], 4, 12), (SIZES[2], 16, 20)], ids=lambda v: getattr(v, "name", ""))
def test_netlist(size, active, dummies):
    text = size.spice()
    assert f".subckt {size.name} top bot vss" in text
    assert len(re.findall(r"^X\S+ \S+ \S+ cap_cmim ", text, re.M)) == active + dummies
    assert len(re.findall(r"^XC\d+ top bot cap_cmim w=6.5u l=6.5u$", text, re.M)) == active
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_dummies_tied_to_vss():
    text = array(rows=1, columns=1, dummies=2).spice()
    lines = [line for line in text.splitlines() if line.startswith("XD")]
    assert len(lines) == 5 * 5 - 1
    assert all(line.split()[1:3] == ["vss", "vss"] for line in lines)
    assert text.count("top bot cap_cmim") == 1
