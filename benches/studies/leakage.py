"""Leakage study of the release timer at ff, 125 C, with a hand sum of the logic gate by gate."""

from __future__ import annotations

import importlib.util
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = "benches/studies/leakage.sp"
CONFIG = "signoff/studies.toml"
RECORD = "doc/studies/leakage.txt"
CORNER = "ff"
TEMP = 125

BUDGET_UA = 0.5
SHARE_LIMIT = 20.0
AGREEMENT = 0.30


def runner():
    """benches/studies/run.py, loaded once under the name that tests/standin.py gives it."""
    path = Path(__file__).with_name("run.py")
    loaded = sys.modules.get("studies")
    if loaded and Path(loaded.__file__) == path:
        return loaded
    spec = importlib.util.spec_from_file_location("studies", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules["studies"] = module
    spec.loader.exec_module(module)
    return module


studies = runner()


@dataclass(frozen=True)
class Kind:
    name: str
    series: tuple[str, ...]
    parallel: str
    series_off_when_high: bool


NAND = Kind("nand", ("i_nmos", "i_nmos_stack2", "i_nmos_stack3"), "i_pmos", False)
INVERTER = Kind("inverter", ("i_nmos",), "i_pmos", False)
FULL_INVERTER = Kind("full inverter", ("i_full_nmos",), "i_full_pmos", False)
STARVED_INVERTER = Kind("starved inverter", ("i_starved_nmos",), "i_starved_pmos", False)
# the limited gates' bias units are on, so each leaks as the gate without them
TIMER_READER = Kind("timer reader", ("i_nmos",), "i_long_pmos", False)
NOR = Kind("nor", ("i_pmos", "i_pmos_stack2"), "i_nmos", True)
OUTPUT = Kind("output", ("i_output_pmos", "i_output_pmos_stack2"), "i_output_nmos", True)

REFERENCES = (
    ("i_nmos", "NMOS 0.15/0.13"),
    ("i_nmos_stack2", "NMOS 0.15/0.13, two high"),
    ("i_nmos_stack3", "NMOS 0.15/0.13, three high"),
    ("i_pmos", "PMOS 0.15/0.3"),
    ("i_pmos_stack2", "PMOS 0.15/0.3, two high"),
    ("i_output_nmos", "NMOS 0.3/0.13 of sv_output"),
    ("i_output_pmos", "PMOS 0.6/0.13 of sv_output"),
    ("i_output_pmos_stack2", "PMOS 0.6/0.13 of sv_output, two high"),
    ("i_full_nmos", "NMOS 0.5/0.13 of sv_inverter"),
    ("i_full_pmos", "PMOS 1.0/0.13 of sv_inverter"),
    ("i_long_pmos", "PMOS 0.15/10 of sv_reader_timer"),
    ("i_starved_nmos", "NMOS 0.15/4 of sv_inverter_starved"),
    ("i_starved_pmos", "PMOS 0.15/4 of sv_inverter_starved"),
)
SWITCHES = (
    ("i_switch_discharge", "share_switch_discharge", "two sv_switch_discharge in parallel, gates low, x at 0.6 V"),
    ("i_switch_charge", "share_switch_charge", "sv_switch_charge, gate at vdd, x at 0.3 V"),
)

# ports, then each gate as (output, kind, inputs)
CELLS = {
    "sv_nand_logic": (("a", "b", "y", "vdd", "vss"), (("y", NAND, ("a", "b")),)),
    "sv_inverter_logic": (("a", "y", "vdd", "vss"), (("y", INVERTER, ("a",)),)),
    "sv_nor": (("a", "b", "y", "vdd", "vss"), (("y", NOR, ("a", "b")),)),
    "sv_output": (("a", "b", "y", "vdd", "vss"), (("y", OUTPUT, ("a", "b")),)),
    "sv_inverter": (("a", "y", "vdd", "vss"), (("y", FULL_INVERTER, ("a",)),)),
    "sv_inverter_starved": (("a", "y", "vdd", "vss"), (("y", STARVED_INVERTER, ("a",)),)),
    "sv_reader_timer": (("a", "y", "bias", "vdd", "vss"), (("y", TIMER_READER, ("a",)),)),
    "sv_inverter_limn": (("a", "y", "bias", "vdd", "vss"), (("y", INVERTER, ("a",)),)),
    "sv_inverter_limp": (("a", "y", "bias", "vdd", "vss"), (("y", INVERTER, ("a",)),)),
    "sv_nor_limp": (("a", "b", "y", "bias", "vdd", "vss"), (("y", NOR, ("a", "b")),)),
    "sv_toggle": (
        ("ck", "clrb", "q", "qb", "vdd", "vss"),
        (
            ("s1", NAND, ("s4", "s2")),
            ("s2", NAND, ("s1", "ck", "clrb")),
            ("s3", NAND, ("s2", "ck", "s4")),
            ("s4", NAND, ("s3", "qb", "clrb")),
            ("q", NAND, ("s2", "qb")),
            ("qb", NAND, ("q", "s3", "clrb")),
        ),
    ),
}
LOGIC_SUPPLY = "vl"
STATE_NODES = ("rel", "clr", "xc", "k0", "kr", "rst")


@dataclass(frozen=True)
class Gate:
    name: str
    kind: Kind
    inputs: tuple[str, ...]
    output: str


def gates(deck: str) -> list[Gate]:
    """The gates of every instance on the logic supply, with the deck's nets."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].lower().startswith("x"):
            continue
        if words[-1] not in CELLS:
            if LOGIC_SUPPLY in (word.lower() for word in words[1:]):
                raise RuntimeError(f"{words[0]} is on the supply {LOGIC_SUPPLY}, and the hand sum has no gates for {words[-1]}")
            continue
        ports, inside = CELLS[words[-1]]
        if len(words) != len(ports) + 2:
            raise RuntimeError(f"{words[0]} has {len(words) - 2} nets where {words[-1]} has {len(ports)} ports")
        nets = dict(zip(ports, (word.lower() for word in words[1:-1])))
        if nets["vdd"] != LOGIC_SUPPLY:
            continue
        instance = words[0].lower()
        for output, kind, inputs in inside:
            name = f"{instance} {output}" if len(inside) > 1 else instance
            wired = tuple(nets.get(port, f"{instance}.{port}") for port in (*inputs, output))
            found.append(Gate(name, kind, wired[:-1], wired[-1]))
    if not found:
        raise RuntimeError(f"the deck has no gate on the supply {LOGIC_SUPPLY}")
    return found


def state(log: str) -> dict[str, float]:
    volts = {}
    for node, text in re.findall(r"^state: (\S+) (\S+)\s*$", log, re.MULTILINE):
        if node == "name":
            continue
        value = float(text)
        if not math.isfinite(value):
            raise RuntimeError(f"the run printed {node} at {text}, which is not a finite number")
        volts[node] = value
    if LOGIC_SUPPLY not in volts:
        raise RuntimeError(f"the run printed no state for {LOGIC_SUPPLY}")
    return volts


def levels(volts: dict[str, float]) -> dict[str, bool]:
    """Each node as high or low; one that is not within 10% of a rail stops the study."""
    high = volts[LOGIC_SUPPLY]
    found = {}
    for node, value in volts.items():
        if value > 0.9 * high:
            found[node] = True
        elif value < 0.1 * high:
            found[node] = False
        else:
            raise RuntimeError(f"{node} sits at {value:g} V, between the rails")
    return found


def leakage(gate: Gate, level: dict[str, bool], reference: dict[str, float]) -> tuple[float, str]:
    """The gate's leakage from the off devices of its state, and which reference it took."""
    for net in (*gate.inputs, gate.output):
        if net not in level:
            raise RuntimeError(f"the run printed no state for {net}, at {gate.name}")
    off = sum(level[net] == gate.kind.series_off_when_high for net in gate.inputs)
    expected = gate.kind.series_off_when_high != bool(off)
    if level[gate.output] != expected:
        raise RuntimeError(f"{gate.name} reads {int(level[gate.output])} at {gate.output}, where its inputs give {int(expected)}")
    # A lone off device under an on one sees about 0.8 V rather than 1.2 V; the sum ignores that.
    if off:
        if off > len(gate.kind.series):
            raise RuntimeError(f"{gate.name} has {off} devices off in series, and there is no reference for that")
        figure = gate.kind.series[off - 1]
        return reference[figure], figure
    count = len(gate.inputs)
    return count * reference[gate.kind.parallel], f"{count} x {gate.kind.parallel}" if count > 1 else gate.kind.parallel


def figures(log: str, names) -> dict[str, float]:
    return {name: studies.figure(log, name) for name in names}


def budget_met(simulated_ua: float, hand_ua: float) -> bool:
    worst = max(simulated_ua, hand_ua)
    return math.isfinite(simulated_ua) and math.isfinite(hand_ua) and worst <= BUDGET_UA


def switches_met(shares: list[float]) -> bool:
    return bool(shares) and all(math.isfinite(share) for share in shares) and max(shares) < SHARE_LIMIT


def agrees(simulated_ua: float, hand_ua: float) -> bool:
    if not (math.isfinite(simulated_ua) and math.isfinite(hand_ua)) or simulated_ua <= 0:
        return False
    return abs(hand_ua / simulated_ua - 1) <= AGREEMENT


def table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(row[k]) for row in (header, *rows)) for k in range(len(header))]
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [line(header), *(line(row) for row in rows)]


def count(level: dict[str, bool]) -> int:
    stages = sorted(int(node[1:]) for node in level if re.fullmatch(r"q\d+", node))
    if not stages:
        raise RuntimeError("the run printed no counter state")
    return sum(level[f"q{stage}"] << (stage - 1) for stage in stages)


def record(deck: str, log: str, config: str) -> str:
    level = levels(state(log))
    reference = figures(log, [name for name, _ in REFERENCES])
    switch = figures(log, [name for pair in SWITCHES for name in pair[:2]])
    i_charge = studies.figure(log, "i_charge")
    i_logic = studies.figure(log, "i_logic")
    if i_logic <= 0:
        raise RuntimeError(f"the run printed i_logic = {i_logic:g}, and the logic cannot feed its supply")

    rows = []
    hand_na = 0.0
    for gate in gates(deck):
        value, path = leakage(gate, level, reference)
        hand_na += value
        inputs = " ".join(f"{net}={int(level[net])}" for net in gate.inputs)
        rows.append((gate.name, gate.kind.name, inputs, f"{gate.output}={int(level[gate.output])}", path, f"{value:.3f}"))
    hand_ua = hand_na / 1000
    shares = [switch[share] for _, share, _ in SWITCHES]
    budget = budget_met(i_logic, hand_ua)
    share_ok = switches_met(shares)
    agree = agrees(i_logic, hand_ua)
    verdict = lambda met: "met" if met else "missed"

    lines = [
        "# Generated by python3 benches/studies/leakage.py; do not edit.",
        "# Design-review items R2 and C5, at ff, 125 C and 1.2 V on the schematic.",
        f"# Bench leakage of {config}.",
        f"# Bounds: the timer's logic leaks at most {BUDGET_UA:g} uA, judged on the larger of the simulated and",
        f"# hand-summed figures; each switch on x leaks under {SHARE_LIMIT:g}% of the charge current. The hand sum",
        f"# agrees where it lies within {AGREEMENT:.0%} of the simulation.",
        "",
        "State: " + ", ".join([f"count {count(level)}", *(f"{node}={int(level[node])}" for node in STATE_NODES)]) + ".",
        "",
        "Reference devices, off with 1.2 V across:",
        *table(("device", "figure", "nA"), [(about, name, f"{reference[name]:.4g}") for name, about in REFERENCES]),
        "",
        f"Switches on x, against i_charge = {i_charge:.4g} nA:",
        *table(
            ("switch", "nA", "% of i_charge"),
            [(about, f"{switch[current]:.4g}", f"{switch[share]:.3g}") for current, share, about in SWITCHES],
        ),
        "",
        "Hand sum of the logic, gate by gate:",
        *table(("gate", "kind", "inputs", "output", "off devices", "nA"), rows),
        "",
        f"hand total = {hand_ua:.4g} uA",
        f"simulated i_logic = {i_logic:.4g} uA",
        f"hand / simulated = {hand_ua / i_logic:.3f} ({'agrees' if agree else 'disagrees'})",
        f"logic budget: {verdict(budget)}",
        f"switches on x: {verdict(share_ok)}, worst {max(shares):.3g}%",
        f"study leakage: {verdict(budget and share_ok and agree)}",
    ]
    return "\n".join(lines) + "\n"


def simulate(config: str) -> str:
    study = studies.Study("leakage", "R2", config, "leakage", ((CORNER, TEMP),), "i_logic", f"below {BUDGET_UA}")
    return studies.run_once(study, CORNER, TEMP, ROOT)


if __name__ == "__main__":
    try:
        text = record((ROOT / DECK).read_text(), simulate(CONFIG), CONFIG)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"study leakage did not run: {error}")
    (ROOT / RECORD).write_text(text)
    print(text, end="")
