"""Closed tap rings of Activ, Cont and Metal1, and a MOS device signed off inside one."""

from __future__ import annotations

from dataclasses import dataclass

from .. import validate
from ..spice import Instance, Subckt
from ..tech import kit_length, snap, tech

KINDS = ("ptap1", "ntap1")
MOS_MODELS = {"ptap1": "sg13_lv_nmos", "ntap1": "sg13_lv_pmos"}


def minimum_width() -> float:
    return tech().rule("Cnt_a") + 2 * tech().rule("Cnt_c")


@dataclass(frozen=True)
class GuardRing:
    kind: str
    box: tuple[float, float, float, float]
    width: float

    def __post_init__(self):
        validate.choice(self, "kind", self.kind, KINDS)
        validate.typed(self, "box", self.box, tuple)
        if len(self.box) != 4:
            validate.fail(self, "box", self.box, "is (x0, y0, x1, y1) in um")
        for value in self.box:
            validate.coordinate(self, "box", value)
        x0, y0, x1, y1 = self.box
        if x1 <= x0 or y1 <= y0:
            validate.fail(self, "box", self.box, "x1 must exceed x0 and y1 exceed y0")
        validate.length(self, "width", self.width, minimum_width(), "one Cont with its Activ enclosure, Cnt.a and Cnt.c")

    @property
    def outer(self) -> tuple[float, float, float, float]:
        x0, y0, x1, y1 = self.box
        w = self.width
        return (x0 - w, y0 - w, x1 + w, y1 + w)

    def sides(self) -> list[tuple[float, float, float, float]]:
        """Bottom, top, left and right strips; the left and right ones stop short of the corners."""
        x0, y0, x1, y1 = self.box
        ox0, oy0, ox1, oy1 = self.outer
        return [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]

    def draw(self, canvas, net: str) -> None:
        import klayout.db as db

        from ..draw import box

        rules = tech()
        outer = db.Region(box(*self.outer))
        ring = outer - db.Region(box(*self.box))
        canvas.region("Activ", ring)
        canvas.region("Metal1", ring)
        if self.kind == "ptap1":
            grow = rules.rule("pSD_c1")
            implant = db.Region(box(*self.outer)).sized(round(grow * 1000)) - db.Region(box(*self.box)).sized(-round(grow * 1000))
            canvas.region("pSD", implant)
        else:
            canvas.region("NWell", outer.sized(round(rules.rule("NW_e") * 1000)))

        # contacts clear of the corners by one Cont space
        enclosure = rules.rule("Cnt_c")
        corner_gap = max(0.0, rules.rule("Cnt_b") - 2 * enclosure)
        for index, (x0, y0, x1, y1) in enumerate(self.sides()):
            if index >= 2:
                y0, y1 = y0 + corner_gap, y1 - corner_gap
            canvas.contacts(x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure)

        use = "GROUND" if self.kind == "ptap1" else "POWER"
        for x0, y0, x1, y1 in self.sides():
            canvas.pin(net, "Metal1", x0, y0, x1, y1, use=use)


@dataclass(frozen=True)
class RingedMos:
    """One sg13_lv device with a gate contact, centred in a guard ring that is also its bulk."""

    name: str
    kind: str
    w: float
    l: float
    ring_width: float
    margin: float

    def __post_init__(self):
        validate.name(self, "name", self.name)
        validate.choice(self, "kind", self.kind, KINDS)
        validate.length(self, "w", self.w, kit_length("nmos_minW"), "the kit's minimum W")
        validate.length(self, "l", self.l, kit_length("nmos_minL"), "the kit's minimum L")
        validate.length(self, "margin", self.margin, 0.5, "room for the gate contact and the implant edges")
        validate.length(self, "ring_width", self.ring_width, minimum_width(), "one Cont with its Activ enclosure, Cnt.a and Cnt.c")

    @property
    def model(self) -> str:
        return MOS_MODELS[self.kind]

    @property
    def bulk(self) -> str:
        return "vss" if self.kind == "ptap1" else "vdd"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("d", "g", "s", self.bulk)

    def spice(self) -> str:
        device = Instance("M1", ("d", "g", "s", self.bulk), self.model, (("w", f"{self.w:g}u"), ("l", f"{self.l:g}u"), ("ng", "1")))
        return Subckt(self.name, self.ports, (device,), title=f"{self.model} in a {self.kind} ring").text()

    def draw(self, layout):
        from ..draw import Canvas, microns

        canvas = Canvas(layout, self.name)
        pcell = "nmos" if self.kind == "ptap1" else "pmos"
        device = canvas.place(pcell, {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": 1}, 0.0, 0.0)

        # gate contact above the channel
        gate = microns(canvas.shapes_of(device, "GatPoly")[0])
        centre = (gate[0] + gate[2]) / 2
        half = 0.15
        top = gate[3]
        canvas.rect("GatPoly", min(gate[0], centre - half), gate[3] - 0.01, max(gate[2], centre + half), top + 2 * half)
        canvas.contacts(centre - 0.08, top + half - 0.08, centre + 0.08, top + half + 0.08)
        canvas.pin("g", "Metal1", centre - 0.16, top + half - 0.16, centre + 0.16, top + half + 0.16)

        strips = sorted(microns(b) for b in canvas.shapes_of(device, "Metal1"))
        for net, strip in zip(("s", "d"), (strips[0], strips[-1])):
            canvas.pin(net, "Metal1", *strip)

        inner = canvas.cell.bbox_per_layer(canvas.index("Activ")) + canvas.cell.bbox_per_layer(canvas.index("GatPoly"))
        x0, y0, x1, y1 = microns(inner)
        m = self.margin
        GuardRing(self.kind, (snap(x0 - m), snap(y0 - m), snap(x1 + m), snap(y1 + m)), self.ring_width).draw(canvas, self.bulk)
        return canvas
