"""Gradient test of HbtPair cells, on emitter windows read back from the built GDS."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..tech import tech
from . import CheckError, layer_index, read_cell, run

# error in percent = GRADIENT times position in um, applied in x and in y
GRADIENT = Fraction(1)
NETS = ("ea", "eb", "vss")
DEVICE = "npn13G2"

STACK = ("EmWind", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def limit() -> Fraction:
    """Largest difference of means that passes, in percent: the gradient over one grid step."""
    return GRADIENT * Fraction(str(tech().grid))


@dataclass(frozen=True)
class Emitter:
    net: str
    x: Fraction
    y: Fraction


def emitters(cell: db.Cell) -> list[Emitter]:
    """Each drawn emitter window, with the labelled net that its metal reaches."""
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    flat = layout.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(-1, True)

    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = {name: netlister.make_polygon_layer(layer_index(layout, name), name) for name in STACK}
    for name in STACK:
        netlister.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlister.connect(layers[lower], layers[upper])
    netlister.extract_netlist()

    # nets named by the labels on their metal
    labels: dict[int, set[str]] = {}
    for metal in LABELLED:
        for text in db.Texts(flat.begin_shapes_rec(layer_index(layout, metal))).each():
            net = netlister.probe_net(layers[metal], text.position())
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(text.string)

    windows = db.Region(flat.begin_shapes_rec(layer_index(layout, "EmWind"))).merged()
    found = []
    dbu = Fraction(str(layout.dbu))
    for window in windows.each():
        box = window.bbox()
        x, y = (box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2
        net = netlister.probe_net(layers["EmWind"], window.decompose_trapezoids()[0].bbox().center())
        names = labels.get(net.cluster_id, set()) & set(NETS) if net is not None else set()
        if not names:
            raise CheckError(f"the emitter at ({float(x):.3f}, {float(y):.3f}) um connects to none of {', '.join(NETS)}")
        if len(names) > 1:
            raise CheckError(f"the emitter at ({float(x):.3f}, {float(y):.3f}) um shorts {' and '.join(sorted(names))}")
        found.append(Emitter(names.pop(), x, y))
    return found


def spice_emitters(path: Path, cell: str) -> dict[str, int]:
    """Emitters on each net of the cell's subcircuit, counting Nx emitters for every npn13G2."""
    if not path.is_file():
        raise CheckError(f"no SPICE view {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable SPICE view ({error})") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    counts = dict.fromkeys(NETS, 0)
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xq" and DEVICE in words:
            nodes = words[1 : words.index(DEVICE)]
            if len(nodes) < 3:
                raise CheckError(f"{path}: {words[0]} has no emitter node")
            emitter = nodes[2]
            if emitter not in counts:
                raise CheckError(f"{path}: {words[0]} has its emitter on {emitter}, not on {', '.join(NETS)}")
            match = re.search(r"\bnx\s*=\s*(\d+)", line, re.IGNORECASE)
            counts[emitter] += int(match.group(1)) if match else 1
    if not found:
        raise CheckError(f"{path}: no subcircuit {cell}")
    return counts


def mean(values: list[Fraction]) -> Fraction:
    return sum(values, Fraction(0)) / len(values)


def difference(mean_a: Fraction, mean_b: Fraction, tolerance: Fraction) -> tuple[Fraction, bool]:
    """Mean error of A minus that of B, and whether it lies within the tolerance."""
    spread = mean_a - mean_b
    return spread, abs(spread) <= tolerance


def tally(counts: dict[str, int]) -> str:
    return ", ".join(f"{counts[net]} on {net}" for net in NETS)


def measure(gds: Path, spice: Path) -> tuple[str, dict[str, int], dict[str, tuple[Fraction, Fraction]]]:
    """Cell name, emitter counts and, for x and y, the mean errors of A and B in percent."""
    _, cell = read_cell(gds)
    found = emitters(cell)
    if not found:
        raise CheckError(f"{gds}: no emitter windows on EmWind")

    drawn = {net: sum(e.net == net for e in found) for net in NETS}
    for net in ("ea", "eb"):
        if not drawn[net]:
            raise CheckError(f"no emitter of device {net[1].upper()} ({net}) in the GDS")
    listed = spice_emitters(spice, cell.name)
    if drawn != listed:
        raise CheckError(f"emitter count mismatch, the GDS has {tally(drawn)} but {spice.name} has {tally(listed)}")

    errors = {}
    for axis in ("x", "y"):
        errors[axis] = tuple(mean([GRADIENT * getattr(e, axis) for e in found if e.net == net]) for net in ("ea", "eb"))
    return cell.name, drawn, errors


def judge_cell(gds: Path, spice: Path, report=print) -> bool:
    name, drawn, errors = measure(gds, spice)
    report(f"{name}: emitters {tally(drawn)}, as in {spice.name}")
    tolerance = limit()
    passed = True
    for axis, (error_a, error_b) in errors.items():
        spread, within = difference(error_a, error_b, tolerance)
        passed &= within
        report(
            f"{name} {axis}: A {float(error_a):.4f} %, B {float(error_b):.4f} %, "
            f"difference {float(spread):.4f} % (limit {float(tolerance):.4f} %) {'pass' if within else 'FAIL'}"
        )
    return passed


def main(argv: list[str] | None = None) -> int:
    def options(parser):
        parser.add_argument("--spice-dir", help="folder of the cells' SPICE views (default: spice beside the GDS folder)")

    def judge(gds: Path, chosen) -> bool:
        folder = Path(chosen.spice_dir) if chosen.spice_dir else gds.parent.parent / "spice"
        return judge_cell(gds, folder / f"{gds.stem}.spice")

    print(f"gradient {float(GRADIENT):g} %/um in x and in y, positions from the cell origin")
    return run(judge, "gradient", "Mean gradient error of the two devices of each HbtPair cell", argv, options)


if __name__ == "__main__":
    sys.exit(main())
