"""Layers, grid and rule values of SG13G2, read from the kit's own files."""

from __future__ import annotations

import json
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"

def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the SG13G2 kit cannot be found")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise RuntimeError(f"no kit at {root}")
    return root


@dataclass(frozen=True)
class Tech:
    layers: dict[str, tuple[int, int]]
    rules: dict[str, object]

    @property
    def grid(self) -> float:
        return float(self.rules["grid"])

    def layer(self, name: str) -> tuple[int, int]:
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise ValueError(f"layer {name!r} is not in the kit's layer table") from None

    def rule(self, name: str) -> float:
        try:
            return float(self.rules[name])
        except KeyError:
            raise ValueError(f"rule {name!r} is not in the kit's rule table") from None

    def value(self, name: str) -> str:
        try:
            return str(self.rules[name])
        except KeyError:
            raise ValueError(f"parameter {name!r} is not in the kit's rule table") from None


def read_layers(lyp: Path) -> dict[str, tuple[int, int]]:
    layers = {}
    for properties in ElementTree.parse(lyp).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        layers[name] = (int(number), int(datatype))
    if not layers:
        raise RuntimeError(f"no layers read from {lyp}")
    return layers


def read_rules(tech_json: Path) -> dict[str, object]:
    rules = json.loads(tech_json.read_text())["techParams"]
    if "grid" not in rules:
        raise RuntimeError(f"no grid in {tech_json}")
    return rules


@cache
def tech() -> Tech:
    klayout = kit_root() / "libs.tech" / "klayout"
    return Tech(
        layers=read_layers(klayout / "tech" / "sg13g2.lyp"),
        rules=read_rules(klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"),
    )


def on_grid(value: float, grid: float | None = None) -> bool:
    grid = tech().grid if grid is None else grid
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def nm(value_um: float) -> int:
    """Microns to database units (1 nm)."""
    return int(round(value_um * 1000))


def snap(value: float) -> float:
    """The nearest point of the kit's grid."""
    grid = tech().grid
    return round(value / grid) * grid


def kit_length(name: str) -> float:
    """A length from the kit's tables, such as nmos_minW, in microns."""
    return float(tech().value(name).rstrip("u"))
