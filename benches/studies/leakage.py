"""Leakage study of the ramp's charge path at ff, 125 C, with a hand sum of its devices node by node."""

from __future__ import annotations

import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = "benches/studies/leakage.sp"
CONFIG = "signoff/studies.toml"
RECORD = "doc/studies/leakage.txt"
CORNER = "ff"
TEMP = 125

SHARE_LIMIT = 20.0
AGREEMENT = 0.10
FLOOR_PA = 1.0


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

# x held by the deck's source, in mV
LEVELS = (600, 300)
NODES = ("m1", "m2", "m3", "m4", "x")
STATE = ("vdd", "good", "clr", "gp", "g3", "m1", "m2", "m3", "m4", "x", "ptail", "vref")

# the copy's units from the top, as sv_copy names them
UNITS = "ABCEF"


def devices(node: str) -> tuple[tuple[str, str], ...]:
    """Each reference figure that the hand sum adds on the node, with what it is."""
    if node == "x":
        return (
            ("drain", f"unit {UNITS[-1]} drain"),
            ("switch", "sv_switch_ramp, gate at clr"),
            ("comparator", "sv_osc_comp unit P gate"),
            ("shunt", "1 TOhm on x and in sv_cap_timer"),
        )
    index = NODES.index(node)
    return (
        ("drain", f"unit {UNITS[index]} drain"),
        ("source", f"unit {UNITS[index + 1]} source"),
        ("shunt", "1 TOhm on the node"),
    )


@dataclass(frozen=True)
class Point:
    level: int
    volts: dict[str, float]
    i_charge: float
    i_ramp: float
    leak: dict[str, float]
    share: dict[str, float]
    reference: dict[str, dict[str, float]]

    def hand(self, node: str) -> float:
        return sum(self.reference[node].values())

    def hand_share(self, node: str) -> float:
        return self.hand(node) / (10 * self.i_charge)


def labelled(log: str, label: str) -> str:
    """The lines that carry the label, without it."""
    return "".join(line[len(label) + 2 :] + "\n" for line in log.splitlines() if line.startswith(f"{label}: "))


def point(log: str, level: int) -> Point:
    """The figures of one op, which stops the study where one is missing or the state is wrong."""
    figure = lambda name, text=log: studies.figure(text, f"{name}_{level}")
    nodes, alone = labelled(log, "node"), labelled(log, "device")
    volts = {node: figure(f"v_{node}", nodes) for node in STATE}
    if not (volts["good"] > 0.9 * volts["vdd"] and volts["clr"] < 0.1 * volts["vdd"]):
        raise RuntimeError(
            f"the supervisor is not released with x at {level} mV: good = {volts['good']:g} V, clr = {volts['clr']:g} V"
        )
    i_charge = figure("i_charge")
    if i_charge <= 0:
        raise RuntimeError(f"the run printed i_charge_{level} = {i_charge:g}, and the copy carries no current")
    return Point(
        level,
        volts,
        i_charge,
        figure("i_ramp"),
        {node: figure(f"leak_{node}") for node in NODES},
        {node: figure(f"share_{node}") for node in NODES},
        {node: {name: figure(f"ref_{node}_{name}", alone) for name, _ in devices(node)} for node in NODES},
    )


def agrees(op: float, hand: float) -> bool:
    if not (math.isfinite(op) and math.isfinite(hand)):
        return False
    return abs(hand - op) <= max(AGREEMENT * abs(op), FLOOR_PA)


def share_met(share: float) -> bool:
    return math.isfinite(share) and abs(share) < SHARE_LIMIT


def worst(shares: dict[str, float]) -> tuple[str, float]:
    """The entry of the largest share either way; one that is not finite counts as the worst."""
    if not shares:
        raise RuntimeError("there is no share to judge")
    name = max(shares, key=lambda key: abs(shares[key]) if math.isfinite(shares[key]) else math.inf)
    return name, shares[name]


def table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(row[k]) for row in (header, *rows)) for k in range(len(header))]
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [line(header), *(line(row) for row in rows)]


def record(log: str) -> tuple[str, list[str]]:
    """The record, and each node and level where the hand sum disagrees with the op."""
    points = [point(log, level) for level in LEVELS]
    held = lambda p: f"x at {p.level / 1000:g} V"
    verdict = lambda met: "met" if met else "missed"

    shares = {}
    disagreements = []
    sums = []
    for p in points:
        rows = []
        for node in NODES:
            op, hand = p.leak[node], p.hand(node)
            agree = agrees(op, hand)
            if not agree:
                disagreements.append(f"{node} with {held(p)}")
            shares[f"the op on {node} with {held(p)}"] = p.share[node]
            shares[f"the hand sum on {node} with {held(p)}"] = p.hand_share(node)
            rows.append((node, f"{op:.3f}", f"{hand:.3f}", f"{p.share[node]:.3f}", f"{p.hand_share(node):.3f}",
                         "agrees" if agree else "disagrees"))
        sums += ["", f"Leakage onto each node with {held(p)}:",
                 *table(("node", "op pA", "hand pA", "op %", "hand %", "hand sum"), rows)]

    levels = tuple(held(p) for p in points)
    device_rows = [(node, about, *(f"{p.reference[node][name]:.3f}" for p in points))
                   for node in NODES for name, about in devices(node)]
    state_rows = [(node, *(f"{p.volts[node]:.4g}" for p in points)) for node in STATE]
    current_rows = [("i_charge, nA", *(f"{p.i_charge:.4g}" for p in points)),
                    ("i_ramp, nA", *(f"{p.i_ramp:.4g}" for p in points))]
    where, value = worst(shares)
    shares_met = all(share_met(share) for share in shares.values())

    lines = [
        "# Generated by python3 benches/studies/leakage.py; do not edit.",
        f"# Bench leakage of {CONFIG}, an op of the released supervisor at {CORNER}, {TEMP} C and 1.2 V on the",
        "# schematic, with x held by a source. Beside it, each device on the charge path stands alone at the",
        "# op's node voltages, and the hand sum adds them node by node.",
        f"# Bound: on each node the devices together leak under {SHARE_LIMIT:g}% of i_charge, judged on both the",
        f"# op's share and the hand sum's. The hand sum agrees where it lies within {AGREEMENT:.0%} of the op's",
        f"# figure, or within {FLOOR_PA:g} pA where that is more.",
        "",
        "A positive leakage draws current from its node and a negative one feeds it. i_charge is the",
        "channel current of the copy's top unit, and i_ramp is what the source on x takes, the current",
        "that would charge the capacitor.",
        "",
        *table(("", *levels), current_rows),
        "",
        "Node voltages, V:",
        *table(("node", *levels), state_rows),
        "",
        "Devices alone, pA:",
        *table(("node", "device", *levels), device_rows),
        *sums,
        "",
        f"hand sum: {'agrees' if not disagreements else 'disagrees on ' + ', '.join(disagreements)}",
        f"shares: {verdict(shares_met)}, worst {value:.4g}% from {where}",
        f"study leakage: {verdict(shares_met and not disagreements)}",
    ]
    return "\n".join(lines) + "\n", disagreements


def run(log: str, path: Path) -> str:
    """Writes the record, then fails where the hand sum disagrees, so that the record shows where."""
    text, disagreements = record(log)
    path.write_text(text)
    if disagreements:
        raise RuntimeError(f"the hand sum disagrees with the op on {', '.join(disagreements)}; see {path}")
    return text


def simulate(config: str) -> str:
    study = studies.Study("leakage", "", config, "leakage", ((CORNER, TEMP),), "share_x_300", f"below {SHARE_LIMIT}")
    return studies.run_once(study, CORNER, TEMP, ROOT)


if __name__ == "__main__":
    try:
        print(run(simulate(CONFIG), ROOT / RECORD), end="")
    except (RuntimeError, ValueError) as error:
        sys.exit(f"study leakage did not run: {error}")
