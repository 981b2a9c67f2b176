import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("leakage", ROOT / "benches" / "studies" / "leakage.py")
leakage = importlib.util.module_from_spec(spec)
sys.modules["leakage"] = leakage
spec.loader.exec_module(leakage)

DECK = (ROOT / leakage.DECK).read_text()
NETLIST = (ROOT / "netlists" / "supervisor.spice").read_text()
REFERENCE = {
    "i_nmos": 1.0, "i_nmos_stack2": 0.1, "i_nmos_stack3": 0.01, "i_pmos": 10.0, "i_pmos_stack2": 100.0,
    "i_output_nmos": 1000.0, "i_output_pmos": 1e4, "i_output_pmos_stack2": 1e5,
    "i_full_nmos": 20.0, "i_full_pmos": 200.0, "i_long_pmos": 300.0, "i_starved_nmos": 3.0, "i_starved_pmos": 30.0,
}
# off devices of the released state, by reference
RELEASED = {
    "i_nmos": 28, "i_nmos_stack2": 8, "i_nmos_stack3": 0, "i_pmos": 58, "i_pmos_stack2": 1,
    "i_output_nmos": 2, "i_output_pmos": 0, "i_output_pmos_stack2": 0,
    "i_full_nmos": 1, "i_full_pmos": 0, "i_long_pmos": 0, "i_starved_nmos": 0, "i_starved_pmos": 0,
}
HAND_NA = sum(RELEASED[name] * value for name, value in REFERENCE.items())

# the analog core's readers, which sit on vdd and not in the timer
CORE_GATES = {"xsense", "xready", "xinv1", "xinv2", "xgate", "xinv3"}
DECK_NETS = {"vdd": "vl", "vss": "0", "rst_n": "rst", "nbl": "nb", "pbl": "pb"}


def released() -> dict[str, float]:
    volts = {"vl": 1.2, "good": 1.2, "xc": 0, "xd": 1.2, "xe": 0, "k0": 0, "k0b": 1.2, "kd1": 0, "kd2": 1.2,
             "kr": 0, "clr": 0, "clrb": 1.2, "run": 0, "runb": 1.2, "fin": 1.2, "rel": 1.2, "relb": 0, "rst": 1.2}
    for stage in range(1, 9):
        internal = {1: (0, 1.2, 1.2, 1.2), 2: (1.2, 1.2, 1.2, 0), 8: (1.2, 0, 1.2, 1.2)}.get(stage, (0, 1.2, 0, 1.2))
        volts |= {f"xt{stage}.s{k}": level for k, level in enumerate(internal, 1)}
        high = stage in (1, 8)
        volts |= {f"q{stage}": 1.2 if high else 0, f"qb{stage}": 0 if high else 1.2}
    return volts


def log(volts=None, **figures) -> str:
    values = REFERENCE | {"i_logic": HAND_NA / 1000, "i_switch_discharge": 0.6, "i_switch_charge": 0.9,
                          "i_charge": 65.0, "share_switch_discharge": 0.92, "share_switch_charge": 1.38} | figures
    states = [f"state: {node} {value}" for node, value in (volts or released()).items()]
    return "\n".join(["state: name volts", *states, *(f"{name} = {value}" for name, value in values.items())]) + "\n"


def instances(text: str) -> dict[str, tuple[str, tuple[str, ...]]]:
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] in leakage.CELLS:
            found[words[0].lower()] = (words[-1], tuple(word.lower() for word in words[1:-1]))
    return found


def test_deck_logic_matches_the_netlist():
    netlist = {
        name: (cell, tuple(DECK_NETS.get(net, net) for net in nets))
        for name, (cell, nets) in instances(NETLIST).items()
        if name not in CORE_GATES
    }
    assert instances(DECK) == netlist


def test_released_state_takes_each_reference_as_often_as_the_gates_need():
    level = leakage.levels(leakage.state(log()))
    gates = leakage.gates(DECK)
    for name, expected in RELEASED.items():
        alone = {figure: float(figure == name) for figure in REFERENCE}
        assert sum(leakage.leakage(gate, level, alone)[0] for gate in gates) == expected, name


def test_released_state_sums_each_gate():
    text = leakage.record(DECK, log(), leakage.CONFIG)
    assert "State: count 129, rel=1, clr=0, xc=0, k0=0, kr=0, rst=1." in text
    assert f"hand total = {HAND_NA / 1000:.4g} uA" in text
    assert "hand / simulated = 1.000 (agrees)" in text


def test_budget_just_past_fails_and_just_inside_passes():
    assert not leakage.budget_met(0.5001, 0.3)
    assert leakage.budget_met(0.4999, 0.3)
    assert leakage.budget_met(0.5, 0.5)


def test_budget_takes_the_larger_figure_in_either_order():
    assert not leakage.budget_met(0.3, 0.5001) and not leakage.budget_met(0.5001, 0.3)
    assert leakage.budget_met(0.3, 0.4999) and leakage.budget_met(0.4999, 0.3)


def test_switches_take_the_worst_in_either_order():
    assert not leakage.switches_met([1.0, 20.01]) and not leakage.switches_met([20.01, 1.0])
    assert leakage.switches_met([1.0, 19.99]) and leakage.switches_met([19.99, 1.0])
    assert not leakage.switches_met([20.0, 1.0])
    assert not leakage.switches_met([])


def test_record_meets_the_budget_just_inside_and_misses_it_just_past():
    scale = 0.15
    scaled = {name: scale * value for name, value in REFERENCE.items()}
    inside = leakage.record(DECK, log(i_logic=0.4999, **scaled), leakage.CONFIG)
    assert f"hand total = {scale * HAND_NA / 1000:.4g} uA" in inside and "study leakage: met" in inside
    past = leakage.record(DECK, log(i_logic=0.5001, **scaled), leakage.CONFIG)
    assert "logic budget: missed" in past and "study leakage: missed" in past


def test_record_misses_the_budget_on_the_hand_sum_alone():
    scale = 500.1 / HAND_NA
    scaled = {name: scale * value for name, value in REFERENCE.items()}
    text = leakage.record(DECK, log(i_logic=0.45, **scaled), leakage.CONFIG)
    assert "hand total = 0.5001 uA" in text and "simulated i_logic = 0.45 uA" in text
    assert "logic budget: missed" in text and "study leakage: missed" in text


@pytest.mark.parametrize("shares", [(20.01, 1.0), (1.0, 20.01)])
def test_record_misses_on_either_switch_just_past(shares):
    figures = dict(zip(("share_switch_discharge", "share_switch_charge"), shares))
    text = leakage.record(DECK, log(**figures), leakage.CONFIG)
    assert "switches on x: missed, worst 20%" in text and "study leakage: missed" in text


def test_hand_sum_more_than_30_percent_off_disagrees():
    assert leakage.agrees(1.0, 1.29) and leakage.agrees(1.0, 0.71)
    assert not leakage.agrees(1.0, 1.31) and not leakage.agrees(1.0, 0.69)
    assert not leakage.agrees(0.0, 0.0)


@pytest.mark.parametrize(("ratio", "verdict"), [(1.31, "disagrees"), (0.69, "disagrees"), (1.29, "agrees")])
def test_record_judges_the_agreement(ratio, verdict):
    scaled = {name: 0.1 * value for name, value in REFERENCE.items()}
    text = leakage.record(DECK, log(i_logic=0.1 * HAND_NA / 1000 / ratio, **scaled), leakage.CONFIG)
    assert f"hand / simulated = {ratio:.3f} ({verdict})" in text
    assert ("study leakage: met" in text) == (verdict == "agrees")


@pytest.mark.parametrize(("inputs", "expected"), [((1, 1), 20.0), ((0, 1), 1.0), ((1, 0), 1.0), ((0, 0), 0.1)])
def test_nand_takes_its_off_network(inputs, expected):
    gate = leakage.Gate("g", leakage.NAND, ("a", "b"), "y")
    level = {"a": bool(inputs[0]), "b": bool(inputs[1]), "y": not all(inputs)}
    assert leakage.leakage(gate, level, REFERENCE)[0] == pytest.approx(expected)


@pytest.mark.parametrize(
    ("kind", "high", "low"),
    [(leakage.INVERTER, 10.0, 1.0), (leakage.FULL_INVERTER, 200.0, 20.0), (leakage.STARVED_INVERTER, 30.0, 3.0),
     (leakage.TIMER_READER, 300.0, 1.0)],
)
def test_inverter_takes_its_own_size(kind, high, low):
    gate = leakage.Gate("g", kind, ("a",), "y")
    assert leakage.leakage(gate, {"a": True, "y": False}, REFERENCE)[0] == high
    assert leakage.leakage(gate, {"a": False, "y": True}, REFERENCE)[0] == low


@pytest.mark.parametrize(
    ("inputs", "expected"), [((0, 0), 2.0), ((1, 0), 10.0), ((0, 1), 10.0), ((1, 1), 100.0)]
)
def test_nor_takes_its_off_network(inputs, expected):
    gate = leakage.Gate("g", leakage.NOR, ("a", "b"), "y")
    level = {"a": bool(inputs[0]), "b": bool(inputs[1]), "y": not any(inputs)}
    assert leakage.leakage(gate, level, REFERENCE)[0] == pytest.approx(expected)


def test_gate_whose_output_contradicts_its_inputs_fails():
    gate = leakage.Gate("g", leakage.NOR, ("a", "b"), "y")
    with pytest.raises(RuntimeError, match="where its inputs give 0"):
        leakage.leakage(gate, {"a": True, "b": False, "y": True}, REFERENCE)


def test_one_shot_that_reads_the_wrong_way_fails():
    with pytest.raises(RuntimeError, match="xkset reads 1 at k0b, where its inputs give 0"):
        leakage.record(DECK, log(released() | {"k0": 1.2}), leakage.CONFIG)


def test_logic_cell_without_gates_fails():
    deck = DECK.replace("Xkd2 kd1 kd2 pb vl 0 sv_inverter_limp", "Xkd2 kd1 kd2 pb vl 0 sv_inverter_weak")
    with pytest.raises(RuntimeError, match="no gates for sv_inverter_weak"):
        leakage.gates(deck)


def test_instance_with_the_wrong_net_count_fails():
    deck = DECK.replace("Xclr good vl clr vl 0 sv_nand_logic", "Xclr good clr vl 0 sv_nand_logic")
    with pytest.raises(RuntimeError, match="Xclr has 4 nets where sv_nand_logic has 5 ports"):
        leakage.gates(deck)


@pytest.mark.parametrize(
    "name",
    ["i_nmos_stack2", "i_full_nmos", "i_full_pmos", "i_starved_nmos", "i_starved_pmos", "i_logic", "i_charge",
     "share_switch_charge"],
)
def test_missing_figure_fails(name):
    text = "".join(line + "\n" for line in log().splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(RuntimeError, match=f"printed no {name}"):
        leakage.record(DECK, text, leakage.CONFIG)


@pytest.mark.parametrize("name", ["i_pmos", "i_full_pmos", "i_starved_nmos"])
def test_garbled_figure_fails(name):
    with pytest.raises(ValueError):
        leakage.record(DECK, log().replace(f"{name} = {REFERENCE[name]}", f"{name} = {REFERENCE[name]}nA"), leakage.CONFIG)


@pytest.mark.parametrize("node", ["xt5.s3", "xc", "xe", "k0b", "kd2", "kr"])
def test_missing_state_fails(node):
    volts = released()
    del volts[node]
    with pytest.raises(RuntimeError, match=f"no state for {node}"):
        leakage.record(DECK, log(volts), leakage.CONFIG)


def test_garbled_or_undecided_state_fails():
    with pytest.raises(ValueError):
        leakage.record(DECK, log().replace("state: q3 0", "state: q3 0.0.1"), leakage.CONFIG)
    with pytest.raises(ValueError):
        leakage.record(DECK, log().replace("state: kd1 0", "state: kd1 0V"), leakage.CONFIG)
    with pytest.raises(RuntimeError, match="between the rails"):
        leakage.record(DECK, log(released() | {"rel": 0.6}), leakage.CONFIG)
    with pytest.raises(RuntimeError, match="between the rails"):
        leakage.record(DECK, log(released() | {"kd1": 0.6}), leakage.CONFIG)


def test_logic_current_of_zero_fails():
    with pytest.raises(RuntimeError, match="i_logic = 0"):
        leakage.record(DECK, log(i_logic=0.0), leakage.CONFIG)


def test_more_devices_off_in_series_than_references_fails():
    kind = leakage.Kind("two-input, one reference", ("i_nmos",), "i_pmos", False)
    gate = leakage.Gate("g", kind, ("a", "b"), "y")
    with pytest.raises(RuntimeError, match="2 devices off in series"):
        leakage.leakage(gate, {"a": False, "b": False, "y": True}, REFERENCE)
