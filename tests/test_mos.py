import re

import pytest

from crisp_rail.primitives.mirror import SIZES as MIRRORS
from crisp_rail.primitives.mirror import Mirror
from crisp_rail.primitives.mos_row import SIZES as ROWS
from crisp_rail.primitives.mos_row import MosDevice, MosRow, dummy_for, hv_nmos, nmos, pmos

MIRROR = dict(name="m", model="sg13_lv_nmos", ratios=(1, 4), w=2.0, l=1.0, pattern="DBBABBD")


def mirror(**changes):
    return Mirror(**{**MIRROR, **changes})


@pytest.mark.parametrize(
    "changes, field, words",
    [
        (dict(model="nokit_nmos"), "model", "unknown"),
        (dict(model="sg13_hv_nmos"), "model", "unknown"),
        (dict(ratios=(1,)), "ratios", "an input and"),
        (dict(ratios=(1, 0), pattern="DAD"), "ratios", "at least 1"),
        (dict(ratios=(1, 2.0)), "ratios", "whole numbers"),
        (dict(pattern="DBBABD"), "pattern", "places 3 units of branch B"),
        (dict(pattern="DBBABBXD"), "pattern", "letter X"),
        (dict(w=0.145), "w", "minimum W"),
        (dict(l=0.125), "l", "minimum L"),
        (dict(w=2.002), "w", "grid"),
        (dict(stacked_l=1.0), "stacked_l", "longer than l"),
        (dict(name="1m"), "name", "letter"),
    ],
)
def test_mirror_rejects(changes, field, words):
    with pytest.raises(ValueError, match=words) as error:
        mirror(**changes)
    assert f"Mirror.{field}" in str(error.value)


def test_mirror_limits_pass():
    mirror(w=0.15, l=0.13)
    mirror(stacked_l=1.005)


def test_mirror_netlist():
    text = mirror().spice()
    assert ".subckt m in out1 vss" in text
    assert len(re.findall(r" in in vss vss sg13_lv_nmos", text)) == 1
    assert len(re.findall(r" out1 in vss vss sg13_lv_nmos", text)) == 4
    assert len(re.findall(r" vss vss vss vss sg13_lv_nmos", text)) == 2


def test_stacked_mirror_netlist():
    text = mirror(ratios=(1, 1, 2), pattern="DCABCD", stacked_l=8.0).spice()
    assert text.count("l=8u") == 6 and text.count("l=1u") == 6
    assert len(re.findall(r" out2 in xc vss", text)) == 2
    assert len(re.findall(r" xc in vss vss", text)) == 2
    assert ".subckt m in out1 out2 vss" in text


def test_instance_names_differ_beyond_case():
    for cell in MIRRORS + ROWS:
        names = [line.split()[0].lower() for line in cell.spice().splitlines() if line.startswith("X")]
        assert len(names) == len(set(names)), cell.name


@pytest.mark.parametrize("cell", MIRRORS + ROWS, ids=lambda c: c.name)
def test_library_netlists_carry_no_multiplier(cell):
    assert not re.search(r"\bm\s*=", cell.spice(), re.IGNORECASE)


@pytest.mark.parametrize(
    "build, words",
    [
        (lambda: MosDevice("D", "sg13_lv_nmos", 1.0, 1.0, "d", "g", "s"), "marks a dummy"),
        (lambda: MosDevice("AB", "sg13_lv_nmos", 1.0, 1.0, "d", "g", "s"), "one letter"),
        (lambda: MosDevice("A", "nokit_nmos", 1.0, 1.0, "d", "g", "s"), "unknown"),
        (lambda: MosDevice("A", "sg13_lv_nmos", 10.005, 1.0, "d", "g", "s"), "maximum"),
        (lambda: MosDevice("A", "sg13_lv_nmos", 1.0, 1.0, "d", "3g", "s"), "letter"),
    ],
)
def test_device_rejects(build, words):
    with pytest.raises(ValueError, match=words):
        build()


def test_row_rejects():
    a = nmos("A", 1.0, 1.0, "d", "g", "vss")
    p = pmos("P", 1.0, 1.0, "d", "g", "vdd")
    with pytest.raises(ValueError, match="not placed"):
        MosRow("r", (a, nmos("B", 1.0, 1.0, "e", "g", "vss")), "DAD", ("d", "e", "g", "vss"))
    with pytest.raises(ValueError, match="names no device"):
        MosRow("r", (a,), "DABD", ("d", "g", "vss"))
    with pytest.raises(ValueError, match="own letter"):
        MosRow("r", (a, a), "DAD", ("d", "g", "vss"))
    with pytest.raises(ValueError, match="one group"):
        MosRow("r", (a, p), "PAP", ("d", "g", "vss", "vdd"))
    with pytest.raises(ValueError, match="rails included"):
        MosRow("r", (a,), "DAD", ("d", "g"))
    with pytest.raises(ValueError, match="rails included"):
        MosRow("r", (a,), "DAD", ("d", "g", "vss", "nokit"))
    MosRow("r", (a, p), "DAPD", ("d", "g", "vss", "vdd"))


def test_dummy_copies_nearest_in_both_orders():
    a = nmos("A", 1.0, 1.0, "d", "g", "vss")
    p = pmos("P", 2.0, 1.0, "d", "g", "vdd")
    by_letter = {"A": a, "P": p}
    assert dummy_for("ADDP", 1, by_letter) is a
    assert dummy_for("ADDP", 2, by_letter) is p
    assert dummy_for("PDDA"[::-1], 1, by_letter) is a
    with pytest.raises(ValueError, match="no device"):
        dummy_for("DD", 0, {})


def test_switch_keeps_its_middle_net_inside():
    switch = next(r for r in ROWS if r.name == "mos_row_switch")
    assert "mid" not in switch.ports
    assert ".subckt mos_row_switch d g s vss" in switch.spice()


# thick-oxide rows


def test_hv_row_netlist():
    switch = next(r for r in ROWS if r.name == "mos_row_hv_switch")
    text = switch.spice()
    assert "* sg13_hv row DTD" in text and "sg13_lv" not in text
    assert " d g s vss sg13_hv_nmos w=0.3u l=0.45u ng=1" in text
    assert text.count("sg13_hv_nmos") == 3


@pytest.mark.parametrize(
    "w, l, field, words",
    [
        (0.3, 0.445, "l", "below 0.45 um .*nmosHV_minL"),
        (0.295, 0.45, "w", "below 0.3 um .*nmosHV_minW"),
        (10.005, 0.45, "w", "above 10 um .*nmosHV_maxW"),
    ],
)
def test_hv_device_rejects(w, l, field, words):
    with pytest.raises(ValueError, match=words) as error:
        hv_nmos("T", w, l, "d", "g", "s")
    assert f"MosDevice.{field} = " in str(error.value)


def test_each_model_passes_at_its_own_minimum():
    hv_nmos("T", 0.3, 0.45, "d", "g", "s")
    nmos("T", 0.15, 0.13, "d", "g", "s")


def test_unknown_model_rejected():
    with pytest.raises(ValueError, match="MosDevice.model = 'nokit': unknown"):
        MosDevice("A", "nokit", 1.0, 1.0, "d", "g", "s")


def test_mixed_oxide_row_rejected():
    thick = hv_nmos("T", 0.3, 0.45, "d", "g", "vss")
    thin = nmos("N", 0.3, 0.45, "d", "g", "vss")
    with pytest.raises(ValueError, match="MosRow.pattern = 'DTND'.*do not share a row.*TGO.b"):
        MosRow("r", (thick, thin), "DTND", ("d", "g", "vss"))
