import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

from crisp_rail.supervisor.parts import PARTS

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("leakage", ROOT / "benches" / "studies" / "leakage.py")
leakage = importlib.util.module_from_spec(spec)
sys.modules["leakage"] = leakage
spec.loader.exec_module(leakage)

DECK = (ROOT / leakage.DECK).read_text()
I_CHARGE = 2.0
VOLTS = {"vdd": 1.2, "good": 1.2, "clr": 0.001, "gp": 0.98, "g3": 1.02, "m1": 1.19, "m2": 1.18, "m3": 1.17,
         "m4": 1.12, "ptail": 0.8, "vref": 0.6}
# devices alone in pA, the same at both levels; the hand sums are 6, -4, -7, -20 and -14 pA
REFERENCE = {
    "m1": {"drain": 3.0, "source": 2.0, "shunt": 1.0},
    "m2": {"drain": -3.0, "source": -2.0, "shunt": 1.0},
    "m3": {"drain": -4.0, "source": -4.0, "shunt": 1.0},
    "m4": {"drain": -10.0, "source": -11.0, "shunt": 1.0},
    "x": {"drain": -60.0, "switch": 40.0, "comparator": 1.0, "shunt": 5.0},
}


def leaking(node: str, level: int, pa: float) -> dict[str, float]:
    """Figures that put pa on the node in both the op and the hand sum, through the node's shunt."""
    others = sum(value for name, value in REFERENCE[node].items() if name != "shunt")
    return {f"ref_{node}_shunt_{level}": pa - others, f"leak_{node}_{level}": pa,
            f"share_{node}_{level}": pa / (10 * I_CHARGE)}


def log(**changed) -> str:
    """A run's log as the deck prints it, with the node voltages and the devices alone under labels."""
    figures = {}
    for level in leakage.LEVELS:
        figures |= {f"node: v_{node}_{level}": value for node, value in (VOLTS | {"x": level / 1000}).items()}
        figures |= {f"i_charge_{level}": I_CHARGE, f"i_ramp_{level}": 2.05}
        for node, devices in REFERENCE.items():
            hand = sum(devices.values())
            figures |= {f"leak_{node}_{level}": hand, f"share_{node}_{level}": hand / (10 * I_CHARGE)}
            figures |= {f"device: ref_{node}_{name}_{level}": value for name, value in devices.items()}
    for name, value in changed.items():
        label = next((key for key in figures if key.split()[-1] == name), name)
        figures[label] = value
    lines = ["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
    return "\n".join(lines + [f"{name} = {value}" for name, value in figures.items()]) + "\n"


def test_hand_sum_adds_the_devices_of_each_node():
    point = leakage.point(log(), 600)
    assert [point.hand(node) for node in leakage.NODES] == [6.0, -4.0, -7.0, -20.0, -14.0]
    assert point.hand_share("x") == pytest.approx(-0.7)


def test_quiet_path_meets_and_agrees():
    text, disagreements = leakage.record(log())
    assert disagreements == []
    assert "hand sum: agrees" in text and "shares: met, worst -1% from the op on m4 with x at 0.6 V" in text
    assert text.endswith("study leakage: met\n")


@pytest.mark.parametrize("share, met", [(19.99, True), (20.0, False), (20.01, False), (-20.01, False), (math.nan, False)])
def test_share_at_the_limit(share, met):
    assert leakage.share_met(share) is met


@pytest.mark.parametrize("share, verdict", [(20.01, "missed"), (19.99, "met"), (-20.01, "missed")])
def test_record_judges_a_share_just_past_or_under(share, verdict):
    text, disagreements = leakage.record(log(**leaking("x", 300, share * 10 * I_CHARGE)))
    assert disagreements == []
    assert f"shares: {verdict}, worst {share:.4g}%" in text and "on x with x at 0.3 V" in text
    assert text.endswith(f"study leakage: {verdict}\n")


@pytest.mark.parametrize(
    "shares, expected",
    [({"m1": 5.0, "x": 7.0}, "x"), ({"m1": 7.0, "x": 5.0}, "m1"), ({"m1": -7.0, "x": 5.0}, "m1"),
     ({"m1": 5.0, "x": -7.0}, "x"), ({"m1": 5.0, "x": math.nan}, "x")],
)
def test_worst_node_in_either_order(shares, expected):
    assert leakage.worst(shares)[0] == expected


@pytest.mark.parametrize("first, second", [(("m2", 600), ("x", 300)), (("x", 300), ("m2", 600))])
def test_record_picks_the_worst_node_in_either_order(first, second):
    text, _ = leakage.record(log(**leaking(*first, 300.0), **leaking(*second, 200.0)))
    node, level = first
    assert f"worst 15% from the op on {node} with x at {level / 1000:g} V" in text


@pytest.mark.parametrize("name", ["i_charge_600", "i_ramp_300", "leak_m3_600", "share_x_300", "ref_x_switch_300",
                                  "ref_m1_source_600", "v_clr_300"])
def test_missing_figure_fails(name):
    text = "".join(line + "\n" for line in log().splitlines() if f" {name} =" not in f" {line}")
    with pytest.raises(RuntimeError, match=f"printed no {name}"):
        leakage.record(text)


@pytest.mark.parametrize("garbled", ["40.0pA", "40.0.1", "forty"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(ValueError):
        leakage.record(log(ref_x_switch_600=garbled))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_fails(value):
    with pytest.raises(RuntimeError, match="not a finite number"):
        leakage.record(log(leak_x_300=value))


def test_factor_of_two_disagrees():
    assert not leakage.agrees(10.0, 20.0) and not leakage.agrees(20.0, 10.0)
    assert not leakage.agrees(-10.0, -20.0) and not leakage.agrees(2.3, 4.6)
    assert leakage.agrees(10.0, 10.9) and not leakage.agrees(10.0, 11.1)
    assert not leakage.agrees(math.nan, 1.0)


def test_floor_covers_figures_under_a_picoampere():
    assert leakage.agrees(0.3, 0.6) and leakage.agrees(0.0, 0.9) and not leakage.agrees(0.0, 1.1)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_record_and_run_fail_where_op_and_hand_sum_are_a_factor_of_two_apart(scale, tmp_path):
    changed = {"leak_m4_600": -20.0 * scale, "share_m4_600": -20.0 * scale / (10 * I_CHARGE)}
    text, disagreements = leakage.record(log(**changed))
    assert disagreements == ["m4 with x at 0.6 V"]
    assert "hand sum: disagrees on m4 with x at 0.6 V" in text and text.endswith("study leakage: missed\n")
    path = tmp_path / "leakage.txt"
    with pytest.raises(RuntimeError, match="disagrees with the op on m4 with x at 0.6 V"):
        leakage.run(log(**changed), path)
    assert path.read_text() == text


@pytest.mark.parametrize("changed", [{"v_clr_600": 1.2}, {"v_good_300": 0.0}])
def test_supervisor_that_is_not_released_fails(changed):
    with pytest.raises(RuntimeError, match="not released"):
        leakage.record(log(**changed))


def test_copy_without_current_fails():
    with pytest.raises(RuntimeError, match="carries no current"):
        leakage.record(log(i_charge_300=0.0))


def test_deck_prints_every_figure_the_hand_sum_reads():
    references = [f"{node}_{name}" for node in leakage.NODES for name, _ in leakage.devices(node)]
    assert re.search(r"^\s*foreach figure (.*)$", DECK, re.MULTILINE)[1].split() == references
    assert re.search(r"^\s*foreach level (.*)$", DECK, re.MULTILINE)[1].split() == [str(level) for level in leakage.LEVELS]
    assert set(re.search(r"^\s*foreach node (vdd .*)$", DECK, re.MULTILINE)[1].split()) == set(leakage.STATE)


def test_deck_reads_each_node_from_the_units_on_it():
    """Each drain and source figure names the copy unit whose terminal is on that node."""
    units = {}
    for line in next(part for part in PARTS if part.name == "sv_copy").spice().splitlines():
        words = line.split()
        if words[:1] and words[0].startswith("X") and words[1] != "vdd":
            units[words[0].lower()] = {"drain": "x" if words[1] == "y" else words[1], "source": words[3]}
    assert "".join(name[-1] for name in units).upper() == leakage.UNITS
    probes = re.findall(r"^\s*let ref_(\w+)_(drain|source) = .*@n\.xstack\.(\w+)\.", DECK, re.MULTILINE)
    assert len(probes) == 9
    for node, terminal, unit in probes:
        assert units[unit][terminal] == node, (node, terminal, unit)
    chain = re.findall(r"^\s*let (?:top|c\d|bottom) = @n\.xdut\.xcopy\.(\w+)\.", DECK, re.MULTILINE)
    assert chain == list(units)


def test_device_figure_without_its_label_is_missing():
    text = log().replace("device: ref_x_switch_300 =", "ref_x_switch_300 =")
    with pytest.raises(RuntimeError, match="printed no ref_x_switch_300"):
        leakage.record(text)


def test_deck_prints_no_more_figures_than_the_summary_lists():
    plain = re.findall(r'^\s*echo "\w+?(_\{\$node\})?_\$level = ', DECK, re.MULTILINE)
    assert len(plain) == 4
    assert sum(len(leakage.NODES) if per_node else 1 for per_node in plain) * len(leakage.LEVELS) <= 30
