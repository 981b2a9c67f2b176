import re
import subprocess
from pathlib import Path

import pytest

from crisp_rail.catalog import CELLS
from crisp_rail.primitives.divider import SIZES, Divider

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "divider.sp"
CASES = ROOT / "tests" / "cases"

FOUR = dict(name="d", segments=(2, 4, 2), w=0.5, l=20.0, pattern="ABBCCBBA")


def divider(**changes):
    return Divider(**{**FOUR, **changes})


def instances(text: str) -> dict[str, tuple[list[str], str, str]]:
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:4], words[4], " ".join(words[5:]))
    return found


# sizes


def test_catalog_holds_three_sizes():
    assert [d.name for d in SIZES] == ["divider_2tap", "divider_4tap", "divider_8tap"]
    assert [len(d.taps) for d in SIZES] == [2, 4, 8]
    assert all(d in CELLS for d in SIZES)


def test_ports_in_order():
    assert divider().ports == ("t0", "t1", "t2", "t3", "vss")
    assert ".subckt d t0 t1 t2 t3 vss" in divider().spice()


def test_ratios_from_unit_counts():
    assert divider().ratios() == (0.75, 0.25)
    assert divider(segments=(1, 3), pattern="BABB").ratios() == (0.75,)
    assert SIZES[0].ratios() == ()


# bad input


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(w=0.495), "rppd minimum W"),
        (dict(l=0.495), "rppd minimum L"),
        (dict(w=0.502), "grid"),
        (dict(l=20.001), "grid"),
        (dict(w="0.5u"), "must be int or float"),
        (dict(pattern="ABBCBBA"), "places 1 units of segment C, the segment has 2"),
        (dict(pattern="ABBCCBBAA"), "places 3 units of segment A"),
        (dict(pattern="ABBCCBBD"), "letter D is no segment"),
        (dict(pattern="A.BBCCBBA"), r"letter \. is no segment"),
        (dict(pattern=tuple("ABBCCBBA")), "must be str"),
        (dict(segments=(2, 0, 2), pattern="ABBAA"), "at least 1"),
        (dict(segments=()), "1 to 26 segments"),
        (dict(segments=(1,) * 27, pattern="A" * 27), "1 to 26 segments"),
        (dict(segments=[2, 4, 2]), "must be tuple"),
        (dict(segments=(2.0, 4, 2)), "whole numbers"),
        (dict(segments=(True, 4, 2), pattern="ABBBBCC"), "whole numbers"),
        (dict(dummies=-1), "at least 0"),
        (dict(dummies=1.0), "must be int"),
        (dict(dummies=True), "must be int"),
        (dict(ring_width=0.295), "below 0.3 um"),
        (dict(ring_gap=0.335), "EXT.c"),
        (dict(ring_gap=1.001), "grid"),
        (dict(name="3x"), "letter"),
    ],
)
def test_divider_rejects(changes, words):
    with pytest.raises(ValueError, match=words) as error:
        divider(**changes)
    field = next(iter(changes))
    assert f"Divider.{field} = " in str(error.value)


def test_divider_limits_pass():
    divider(w=0.5, l=0.5, ring_width=0.3, ring_gap=0.34, dummies=0)
    divider(segments=(1,), pattern="A")


def test_divider_missing_pattern():
    with pytest.raises(TypeError, match="pattern"):
        Divider(name="d", segments=(2, 4, 2), w=0.5, l=20.0)


# netlist


@pytest.mark.parametrize("cell", SIZES, ids=lambda d: d.name)
def test_netlist_units_and_dummies(cell):
    text = cell.spice()
    found = instances(text)
    assert len(found) == cell.units + 2 * cell.dummies
    assert all(kind == "rppd" for _, kind, _ in found.values())
    assert all(params == f"w={cell.w:g}u l={cell.l:g}u b=0" for _, _, params in found.values())
    assert " m=" not in text
    dummies = [name for name, (nodes, _, _) in found.items() if nodes == ["vss", "vss", "vss"]]
    assert len(dummies) == 2 * cell.dummies
    assert all(nodes[2] == "vss" for nodes, _, _ in found.values())


@pytest.mark.parametrize("cell", [*SIZES, divider(segments=(3, 1, 2), pattern="ABCACA")], ids=lambda d: d.name)
def test_netlist_series_order(cell):
    found = {name: nodes[:2] for name, (nodes, _, _) in instances(cell.spice()).items() if nodes[0] != "vss"}
    node, walked, taps_at = "t0", [], {"t0": 0}
    while node != cell.taps[-1]:
        step = [name for name, ends in found.items() if node in ends and name not in walked]
        assert len(step) == 1, f"{node} leads on to {step}"
        walked.append(step[0])
        ends = found[step[0]]
        node = ends[1] if ends[0] == node else ends[0]
        if node in cell.taps:
            taps_at[node] = len(walked)
    assert len(walked) == len(found)
    letters = "".join(name[2] for name in walked)
    assert letters == "".join("ABCDEFG"[k] * n for k, n in enumerate(cell.segments))
    bounds = [sum(cell.segments[:k]) for k in range(len(cell.taps))]
    assert taps_at == dict(zip(cell.taps, bounds))


@pytest.mark.parametrize("cell", [*SIZES, divider(segments=(3, 1, 2), pattern="ABCACA")], ids=lambda d: d.name)
def test_drawn_links_match_netlist(cell):
    pads = {}
    for side, nets in cell.links().items():
        for net, positions in nets:
            for position in positions:
                assert (side, position) not in pads, f"two nets on the {side} pad of unit {position}"
                pads[(side, position)] = net
    found = instances(cell.spice())
    for chain, (letter, _) in zip(cell.chains(), cell.nets()):
        for index, (position, _) in enumerate(chain):
            nodes = found[f"XR{letter}{index + 1}"][0]
            assert {pads[("top", position)], pads[("bottom", position)]} == set(nodes[:2])
    assert len(pads) == 2 * cell.units


# bench


def run_bench(stubs: Path, values: dict[str, float], folder: Path) -> tuple[int, dict[str, float], str]:
    deck = BENCH.read_text()
    assert deck.count("\n.end\n") == 1
    params = ".param vdd=1.2 " + " ".join(f"{key}={value}" for key, value in values.items())
    deck = deck.replace("\n.end\n", f"\n{params}\n.include {stubs}\n.end\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    printed = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    return done.returncode, printed, done.stdout + done.stderr


def errors(resistances: list[float], ratios: tuple[float, ...]) -> list[float]:
    total = sum(resistances)
    return [100 * (sum(resistances[k + 1 :]) / total / ideal - 1) for k, ideal in enumerate(ratios)]


NOMINAL = dict(
    r2_a=331e3, r4_a=2e3, r4_b=4e3, r4_c=2e3,
    **{f"r8_{letter}": 2e3 for letter in "abcdefg"},
)


def test_bench_nominal(tmp_path):
    code, printed, log = run_bench(CASES / "divider_stubs.sp", NOMINAL, tmp_path)
    assert code == 0, log
    assert printed["r_total_2tap"] == pytest.approx(331.0, rel=1e-5)
    assert printed["r_total_4tap"] == pytest.approx(8.0, rel=1e-5)
    assert printed["r_total_8tap"] == pytest.approx(14.0, rel=1e-5)
    assert abs(printed["ratio_error_4tap"]) < 1e-9
    assert abs(printed["ratio_error_8tap"]) < 1e-9


@pytest.mark.parametrize(
    "middle, bottom, worst",
    [
        (1.03, 1.015, 0),
        (0.97, 0.985, 0),
        (1.02, 0.98, 1),
        (0.98, 1.02, 1),
    ],
    ids=["upper_high", "upper_low", "lower_low", "lower_high"],
)
def test_bench_worst_tap_4tap(tmp_path, middle, bottom, worst):
    resistances = [2e3, 4e3 * middle, 2e3 * bottom]
    expected = errors(resistances, SIZES[1].ratios())
    assert max(range(2), key=lambda k: abs(expected[k])) == worst
    assert expected[0] * expected[1] < 0
    values = {**NOMINAL, "r4_b": resistances[1], "r4_c": resistances[2]}
    code, printed, log = run_bench(CASES / "divider_stubs.sp", values, tmp_path)
    assert code == 0, log
    assert printed["ratio_error_4tap"] == pytest.approx(expected[worst], rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_bench_worst_tap_8tap(tmp_path, sign):
    shifts = [0.0, 0.004, -0.01, 0.0, 0.006, -0.002, 0.0]
    resistances = [2e3 * (1 + sign * s) for s in shifts]
    expected = errors(resistances, SIZES[2].ratios())
    pick = max(expected, key=abs)
    assert sorted(abs(e) for e in expected)[-2] < abs(pick) * 0.9
    values = {**NOMINAL, **{f"r8_{letter}": r for letter, r in zip("abcdefg", resistances)}}
    code, printed, log = run_bench(CASES / "divider_stubs.sp", values, tmp_path)
    assert code == 0, log
    assert printed["ratio_error_8tap"] == pytest.approx(pick, rel=1e-4)


def test_bench_fails_without_a_cell(tmp_path):
    code, printed, log = run_bench(CASES / "divider_stubs_no_8tap.sp", NOMINAL, tmp_path)
    assert code != 0
    assert "ratio_error_8tap" not in printed
