"""An array of cap_cmim units in parallel, with rings of dummy units tied to vss and a substrate ring."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import validate
from ..spice import Instance, Subckt
from ..tech import nm, snap, tech
from .guard_ring import GuardRing

DEVICE = "cap_cmim"
PCELL = "cmim"
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Our own TopMetal1 plate lies at most this far inside each MIM edge.
PLATE_INSET = 0.1
RING_WIDTH = 1.0
RING_GAP = 1.0
ESCAPE_WIDTH = 1.6
ISLAND_SPACE = 0.3
ISLAND_VIA4 = 0.6
PAD_REACH = 0.5
VIA4_PITCH = 0.41
STACK_PAD = 0.39


def si(text: str) -> float:
    """A kit value such as '1.14u' or '40p' in SI units."""
    text = text.strip()
    if text and text[-1] in PREFIXES:
        return float(text[:-1]) * PREFIXES[text[-1]]
    return float(text)


def unit_capacitance(side: float) -> float:
    """One square unit from the kit's area and perimeter capacitance, in fF."""
    area = si(tech().value("cmim_caspec")) * 1e3
    perimeter = si(tech().value("cmim_cpspec")) * 1e9
    return area * side * side + perimeter * 4 * side


def snap_up(value: float) -> float:
    grid = tech().grid
    return math.ceil(value / grid - 1e-6) * grid


@dataclass(frozen=True)
class CapArray:
    """rows x columns active units of side `unit` um between top and bot, inside `dummies` rings of dummy units."""

    name: str
    unit: float
    rows: int
    columns: int
    dummies: int = 0

    ports = ("top", "bot", "vss")

    def __post_init__(self):
        rules = tech()
        validate.name(self, "name", self.name)
        validate.length(self, "unit", self.unit, si(rules.value("cmim_minLW")) * 1e6, "the kit's cmim_minLW")
        # Below this the PCell's own TopMetal1 and ours break TM1.a, which the kit's minimum does not see.
        plate = rules.rule("TM1_a") + 2 * PLATE_INSET
        validate.length(self, "unit", self.unit, plate, "TM1.a for the top plate inside the MIM")
        if unit_capacitance(self.unit) * 1e-15 > si(rules.value("cmim_maxC")):
            validate.fail(self, "unit", self.unit, f"one unit is over the kit's cmim_maxC of {rules.value('cmim_maxC')}")
        for field in ("rows", "columns"):
            value = getattr(self, field)
            validate.typed(self, field, value, int)
            if value < 1:
                validate.fail(self, field, value, "at least one active unit")
        validate.typed(self, "dummies", self.dummies, int)
        if self.dummies < 0:
            validate.fail(self, "dummies", self.dummies, "a count of whole dummy rings, 0 or more")

    @property
    def count(self) -> int:
        return self.rows * self.columns

    @property
    def dummy_count(self) -> int:
        return (self.rows + 2 * self.dummies) * (self.columns + 2 * self.dummies) - self.count

    @property
    def capacitance(self) -> float:
        """The active units from the kit's area and perimeter capacitance, in fF."""
        return self.count * unit_capacitance(self.unit)

    def sites(self, gap: float, dummy_gap: float) -> list[tuple[float, float, bool]]:
        """(x, y, dummy) of each unit's lower-left MIM corner; the active array starts at the origin."""
        pitch = self.unit + gap

        def tracks(count: int) -> list[tuple[float, bool]]:
            span = count * pitch - gap
            before = [(-dummy_gap - self.unit - ring * pitch, True) for ring in reversed(range(self.dummies))]
            inner = [(index * pitch, False) for index in range(count)]
            after = [(span + dummy_gap + ring * pitch, True) for ring in range(self.dummies)]
            return before + inner + after

        return [(x, y, dx or dy) for y, dy in tracks(self.rows) for x, dx in tracks(self.columns)]

    def spice(self) -> str:
        size = f"{self.unit:g}u"
        params = (("w", size), ("l", size))
        instances = [Instance(f"C{index + 1}", ("top", "bot"), DEVICE, params) for index in range(self.count)]
        instances += [Instance(f"D{index + 1}", ("vss", "vss"), DEVICE, params) for index in range(self.dummy_count)]
        title = f"{self.rows}x{self.columns} {DEVICE} units of {size} with {self.dummies} dummy ring(s)"
        return Subckt(self.name, self.ports, tuple(instances), title=title).text()

    def draw(self, layout):
        import klayout.db as db

        from ..draw import Canvas, box, microns

        rules = tech()
        canvas = Canvas(layout, self.name)
        size = f"{self.unit:g}u"
        params = {"w": size, "l": size}

        # The PCell's TopMetal1 follows its Vmim grid and may overhang the MIM, so our plates reach
        # at least as far to avoid notches.
        probe = layout.create_cell(PCELL, "SG13_dev", params)
        mim = microns(probe.bbox_per_layer(canvas.index("MIM")))
        enclosure = mim[0] - microns(probe.bbox_per_layer(canvas.index("Metal5")))[0]
        inset = min(PLATE_INSET, microns(probe.bbox_per_layer(canvas.index("TopMetal1")))[0] - mim[0])

        tv1, tv1_m5, tv1_tm1 = rules.rule("TV1_a"), rules.rule("TV1_c"), rules.rule("TV1_d")
        pad = rules.rule("TM1_a")
        gap = rules.rule("Mim_b")

        # The top plate drops to Metal5 through an island beside the array, so the first dummy ring
        # stands off far enough for the island's TopMetal1 pad.
        island_left = enclosure + ISLAND_SPACE
        via_left = island_left + tv1_m5
        island_right = via_left + tv1 + tv1_m5
        pad_right = via_left + tv1 + tv1_tm1
        dummy_gap = snap_up(max(pad_right + rules.rule("Mim_e"), pad_right + rules.rule("TM1_b") - inset))

        for x, y, _ in self.sites(gap, dummy_gap):
            canvas.place(PCELL, params, x, y)

        pitch = self.unit + gap
        width, height = self.columns * pitch - gap, self.rows * pitch - gap
        middle = snap(height / 2)

        # bottom plates
        canvas.rect("Metal5", -enclosure, -enclosure, width + enclosure, height + enclosure)
        for step in (-1, 0, 1):
            canvas.cut("Via4", -enclosure / 2, middle + step * VIA4_PITCH)

        # top plates and their island
        canvas.rect("TopMetal1", inset, inset, width - inset, height - inset)
        canvas.rect("TopMetal1", width - inset - PAD_REACH, middle - pad / 2, width + pad_right, middle + pad / 2)
        canvas.cut("TopVia1", width + via_left + tv1 / 2, middle)
        canvas.rect("Metal5", width + island_left, middle - pad / 2, width + island_right, middle + pad / 2)
        for step in (-1, 1):
            canvas.cut("Via4", width + (island_left + island_right) / 2, middle + step * ISLAND_VIA4)

        # dummy plates, each layer one frame
        if self.dummies:
            reach = self.dummies * pitch - gap + dummy_gap
            outer = (-reach, -reach, width + reach, height + reach)
            frame = db.Region(box(*outer)).sized(nm(enclosure))
            frame -= db.Region(box(0, 0, width, height)).sized(nm(dummy_gap - enclosure))
            canvas.region("Metal5", frame)
            frame = db.Region(box(*outer)).sized(-nm(inset))
            frame -= db.Region(box(0, 0, width, height)).sized(nm(dummy_gap + inset))
            canvas.region("TopMetal1", frame)
            core = (outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)
        else:
            core = (-enclosure, -enclosure, width + island_right, height + enclosure)

        ring_box = tuple(snap(v) for v in (core[0] - RING_GAP, core[1] - RING_GAP, core[2] + RING_GAP, core[3] + RING_GAP))
        ring = GuardRing("ptap1", ring_box, RING_WIDTH)
        ring.draw(canvas, "vss")

        # both plates leave on Metal4, under the dummies, out to the cell's edge
        half = ESCAPE_WIDTH / 2
        canvas.pin("bot", "Metal4", ring.outer[0], middle - half, 0.0, middle + half)
        canvas.pin("top", "Metal4", width + island_left, middle - half, ring.outer[2], middle + half)

        # dummy plates onto the ring, below and above the array
        if self.dummies:
            centre = snap(width / 2)
            for side, edge, ring_middle in ((-1, outer[1], ring_box[1] - RING_WIDTH / 2), (1, outer[3], ring_box[3] + RING_WIDTH / 2)):
                near = edge + side * rules.rule("Mim_e")
                far = near + side * tv1
                canvas.cut("TopVia1", centre, (near + far) / 2)
                canvas.rect("TopMetal1", centre - pad / 2, edge - side * (inset + PAD_REACH), centre + pad / 2, far + side * tv1_tm1)
                canvas.rect("Metal5", centre - pad / 2, edge, centre + pad / 2, ring_middle + side * STACK_PAD / 2)
                canvas.via("Metal1", "Metal5", centre, ring_middle, pad=STACK_PAD)
        return canvas


SIZES = (
    CapArray("cap_array_1x1", 6.5, 1, 1),
    CapArray("cap_array_2x2", 6.5, 2, 2, dummies=1),
    CapArray("cap_array_4x4", 6.5, 4, 4, dummies=1),
)
