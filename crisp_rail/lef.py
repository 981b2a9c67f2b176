"""LEF abstract writer. Geometry is in microns with the cell's lower-left corner at the origin."""

from __future__ import annotations

from dataclasses import dataclass

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "ANALOG")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.layer not in ROUTING_LAYERS:
            raise ValueError(f"Rect.layer = {self.layer!r}: not a routing layer")
        if not (self.x0 < self.x1 and self.y0 < self.y1):
            raise ValueError(f"Rect on {self.layer} is empty: {self.x0} {self.y0} {self.x1} {self.y1}")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    rects: tuple[Rect, ...]

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ValueError(f"Pin.direction = {self.direction!r}: expected one of {', '.join(DIRECTIONS)}")
        if self.use not in USES:
            raise ValueError(f"Pin.use = {self.use!r}: expected one of {', '.join(USES)}")
        if not self.rects:
            raise ValueError(f"pin {self.name} has no shape")


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    height: float
    pins: tuple[Pin, ...]
    obstructions: tuple[Rect, ...] = ()

    def __post_init__(self):
        if self.width <= 0 or self.height <= 0:
            raise ValueError(f"macro {self.name} has no area: {self.width} x {self.height}")
        names = [pin.name for pin in self.pins]
        if len(set(names)) != len(names):
            raise ValueError(f"macro {self.name} repeats a pin")
        for rect in [r for pin in self.pins for r in pin.rects] + list(self.obstructions):
            if rect.x0 < -1e-9 or rect.y0 < -1e-9 or rect.x1 > self.width + 1e-9 or rect.y1 > self.height + 1e-9:
                raise ValueError(f"macro {self.name} has a shape outside its size: {rect}")


def number(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect_lines(rects: tuple[Rect, ...], indent: str) -> list[str]:
    lines = []
    layer = None
    for rect in sorted(rects, key=lambda r: (ROUTING_LAYERS.index(r.layer), r.x0, r.y0, r.x1, r.y1)):
        if rect.layer != layer:
            layer = rect.layer
            lines.append(f"{indent}LAYER {layer} ;")
        coords = " ".join(number(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1))
        lines.append(f"{indent}  RECT {coords} ;")
    return lines


def write_lef(macro: Macro, note: str = "") -> str:
    lines = [f"# {note}"] if note else []
    lines += [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {number(macro.width)} BY {number(macro.height)} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in macro.pins:
        lines += [
            f"  PIN {pin.name}",
            f"    DIRECTION {pin.direction} ;",
            f"    USE {pin.use} ;",
            "    PORT",
            *rect_lines(pin.rects, "      "),
            "    END",
            f"  END {pin.name}",
        ]
    if macro.obstructions:
        lines += ["  OBS", *rect_lines(macro.obstructions, "    "), "  END"]
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
