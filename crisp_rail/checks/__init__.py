"""Our own layout checks on built GDS. An input that a check cannot read counts as a failure."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..tech import tech


class CheckError(Exception):
    """The check could not judge this cell, which fails it."""


def read_cell(path: str | Path) -> tuple[db.Layout, db.Cell]:
    """The cell named after the file, from a GDS that must exist and parse."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).strip()})") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise CheckError(f"{path}: no cell named {path.stem}")
    return layout, cell


def layer_index(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech().layer(name))


def region(cell: db.Cell, name: str) -> db.Region:
    """Every polygon of a layer in the cell and below it, merged."""
    return db.Region(cell.begin_shapes_rec(layer_index(cell.layout(), name))).merged()


def where(cell: db.Cell, point: db.Point) -> str:
    dbu = cell.layout().dbu
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def run(judge, title: str, description: str, argv: list[str] | None = None, extra=None) -> int:
    """Judges each GDS in turn; any cell that fails or cannot be judged makes the final line FAIL."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="+", help="built GDS files, each holding a cell named after the file")
    if extra:
        extra(parser)
    options = parser.parse_args(argv)

    failed = 0
    for path in options.gds:
        try:
            passed = judge(Path(path), options)
        except (CheckError, RuntimeError, ValueError, OSError) as error:
            print(f"{Path(path).stem}: FAIL, {error}")
            passed = False
        failed += not passed

    verdict = "PASS" if not failed else f"FAIL ({failed} of {len(options.gds)} cells)"
    print(f"{title}: {verdict}")
    sys.stdout.flush()
    return 1 if failed else 0
