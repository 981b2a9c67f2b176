"""A matched pair of npn13G2 devices on a placement grid, with tied-off dummies and a substrate ring."""

from __future__ import annotations

from dataclasses import dataclass

from .. import validate
from ..spice import Instance, Subckt
from ..tech import tech
from .guard_ring import GuardRing, minimum_width

DEVICES = ("npn13G2",)
# Self-heating of a unit at 100 nA is a few microkelvin, and the kit's thermal node can stall
# ngspice's time step, so the units are simulated without it.
UNIT_PARAMS = (("Nx", "1"), ("le", "0.9u"), ("we", "0.07u"), ("selft", "0"))
TERMINALS = {"A": ("ca", "b", "ea"), "B": ("cb", "b", "eb"), "D": ("vss", "vss", "vss")}

WIRE = 0.30
TRACK_PITCH = 0.60
STUB_OFFSET = {"c": 0.0, "b": -0.55, "e": 0.55}
CLEARANCE = 0.30
SPINE_MIN = 1.0


@dataclass(frozen=True)
class HbtPair:
    """Device A has ratio[0] unit emitters and device B ratio[1]. The placement rows are written top row first."""

    name: str
    ratio: tuple[int, int]
    placement: tuple[str, ...]
    device: str = "npn13G2"
    ring_width: float = 1.0
    ring_gap: float = 1.0

    ports = ("ca", "cb", "b", "ea", "eb", "vss")

    def __post_init__(self):
        validate.name(self, "name", self.name)
        validate.choice(self, "device", self.device, DEVICES)
        validate.typed(self, "ratio", self.ratio, tuple)
        if len(self.ratio) != 2 or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in self.ratio):
            validate.fail(self, "ratio", self.ratio, "two positive whole numbers of unit devices")
        if self.ratio[1] % self.ratio[0]:
            validate.fail(self, "ratio", self.ratio, "the emitter ratio ratio[1]/ratio[0] must be a whole number")
        validate.typed(self, "placement", self.placement, tuple)
        if not self.placement or not all(isinstance(row, str) and row for row in self.placement):
            validate.fail(self, "placement", self.placement, "a tuple of rows, each a string of A, B and D")
        if len({len(row) for row in self.placement}) != 1:
            validate.fail(self, "placement", self.placement, "every row must have the same length")
        unknown = set("".join(self.placement)) - set(TERMINALS)
        if unknown:
            validate.fail(self, "placement", self.placement, f"unknown unit {''.join(sorted(unknown))}; units are A, B and D")
        counts = (self.count("A"), self.count("B"))
        if counts != self.ratio:
            validate.fail(self, "placement", self.placement, f"holds {counts[0]}:{counts[1]} units, not the ratio {self.ratio[0]}:{self.ratio[1]}")
        validate.length(self, "ring_width", self.ring_width, minimum_width(), "one Cont with its Activ enclosure, Cnt.a and Cnt.c")
        validate.length(self, "ring_gap", self.ring_gap, tech().rule("Act_b"), "Act.b, Activ space")

    def count(self, unit: str) -> int:
        return "".join(self.placement).count(unit)

    @property
    def emitter_ratio(self) -> int:
        return self.ratio[1] // self.ratio[0]

    def units(self) -> list[tuple[int, int, str]]:
        """(column, row, unit) with row 0 at the bottom."""
        rows = len(self.placement)
        return [(column, rows - 1 - line, unit) for line, text in enumerate(self.placement) for column, unit in enumerate(text)]

    def spice(self) -> str:
        instances = []
        serial = {"A": 0, "B": 0, "D": 0}
        for _, _, unit in self.units():
            serial[unit] += 1
            c, b, e = TERMINALS[unit]
            instances.append(Instance(f"Q{unit}{serial[unit]}", (c, b, e, "vss"), self.device, UNIT_PARAMS))
        title = f"{self.device} pair {self.ratio[0]}:{self.ratio[1]}, {len(self.placement)}x{len(self.placement[0])} grid"
        return Subckt(self.name, self.ports, tuple(instances), title=title).text()

    def draw(self, layout):
        from ..draw import Canvas, microns

        canvas = Canvas(layout, self.name)
        probe = layout.create_cell(self.device, "SG13_dev", {"Nx": 1})
        ux0, uy0, ux1, uy1 = microns(probe.bbox())
        pitch_x, pitch_y = ux1 - ux0, uy1 - uy0

        placed = {}
        for column, row, unit in self.units():
            placed[(column, row)] = canvas.place(self.device, {"Nx": 1}, column * pitch_x, row * pitch_y)
        first = placed[(0, 0)]
        texts = canvas.texts_of(first, "TEXT")
        pads = [microns(b) for b in canvas.shapes_of(first, "Metal1.pin")]
        pad_of = lambda label: next(p for p in pads if p[1] * 1000 <= texts[label].y <= p[3] * 1000)
        c_pad, b_pad = pad_of("C"), pad_of("B")
        e_pad = microns(canvas.shapes_of(first, "Metal2.pin")[0])

        columns, rows = len(self.placement[0]), len(self.placement)
        nets = {(column, row): TERMINALS[unit] for column, row, unit in self.units()}

        # tracks: channel k lies above row k-1 and below row k
        def order(found):
            return [net for net in ("vss", "b", "ca", "cb", "ea", "eb") if net in found]

        tracks = {}
        for k in range(rows + 1):
            below = {nets[(column, k - 1)][0] for column in range(columns)} if k > 0 else set()
            above = {net for column in range(columns) for net in nets[(column, k)][1:]} if k < rows else set()
            wanted = order(below | above)
            low = (k - 1) * pitch_y + c_pad[3] + CLEARANCE if k > 0 else None
            high = k * pitch_y + b_pad[1] - CLEARANCE if k < rows else None
            span = len(wanted) * TRACK_PITCH
            if low is not None and high is not None:
                if span > high - low:
                    raise ValueError(f"HbtPair {self.name}: {len(wanted)} tracks do not fit between rows {k - 1} and {k}")
                start = (low + high) / 2 - span / 2
            elif high is not None:
                start = high - span
            else:
                start = low
            for index, net in enumerate(wanted):
                tracks[(k, net)] = round((start + (index + 0.5) * TRACK_PITCH) * 200) / 200

        # stubs from each terminal to its track
        reach = {}
        for (column, row), (c, b, e) in nets.items():
            x = column * pitch_x
            y = row * pitch_y
            for terminal, net, channel in (("c", c, row + 1), ("b", b, row), ("e", e, row)):
                sx = x + STUB_OFFSET[terminal]
                ty = tracks[(channel, net)]
                if terminal == "c":
                    py = y + (c_pad[1] + c_pad[3]) / 2
                    canvas.cut("Via1", sx, py)
                    canvas.rect("Metal2", sx - WIRE / 2, py - 0.115, sx + WIRE / 2, ty + 0.115)
                elif terminal == "b":
                    py = y + (b_pad[1] + b_pad[3]) / 2
                    canvas.cut("Via1", sx, py)
                    canvas.rect("Metal2", sx - WIRE / 2, ty - 0.115, sx + WIRE / 2, py + 0.115)
                else:
                    canvas.rect("Metal2", sx - WIRE / 2, ty - 0.115, sx + WIRE / 2, y + e_pad[1] + 0.2)
                canvas.cut("Via2", sx, ty)
                left, right = reach.get((channel, net), (sx, sx))
                reach[(channel, net)] = (min(left, sx), max(right, sx))

        array = (ux0, uy0, (columns - 1) * pitch_x + ux1, (rows - 1) * pitch_y + uy1)
        signals = [net for net in ("ca", "cb", "b", "ea", "eb") if any(n == net for _, n in tracks)]
        spine_x = {net: array[2] + 0.6 + index * TRACK_PITCH for index, net in enumerate(signals)}

        lowest = min(tracks.values()) - WIRE
        highest = max(tracks.values()) + WIRE
        gap = self.ring_gap
        ring = GuardRing(
            "ptap1",
            tuple(round(v * 200) / 200 for v in (array[0] - gap, min(array[1], lowest) - gap, spine_x[signals[-1]] + WIRE / 2 + gap, max(array[3], highest) + gap)),
            self.ring_width,
        )
        ring_x = ring.box[0] - self.ring_width / 2

        # tracks on Metal3: signals run right to their spines, vss runs left onto the ring
        for (channel, net), y in tracks.items():
            left, right = reach[(channel, net)]
            if net == "vss":
                canvas.rect("Metal3", ring_x - 0.195, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)
                canvas.via("Metal1", "Metal3", ring_x, y)
            else:
                canvas.rect("Metal3", left - WIRE / 2, y - WIRE / 2, spine_x[net] + WIRE / 2, y + WIRE / 2)
                canvas.cut("Via2", spine_x[net], y)

        for net in signals:
            ys = [y for (channel, n), y in tracks.items() if n == net]
            bottom, top = min(ys) - WIRE / 2, max(ys) + WIRE / 2
            if top - bottom < SPINE_MIN:
                middle = (top + bottom) / 2
                bottom, top = middle - SPINE_MIN / 2, middle + SPINE_MIN / 2
            x = spine_x[net]
            canvas.pin(net, "Metal2", x - WIRE / 2, bottom, x + WIRE / 2, top)

        ring.draw(canvas, "vss")
        return canvas
