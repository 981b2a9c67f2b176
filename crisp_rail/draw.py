"""Drawing on the kit's layers with klayout.db, in microns."""

from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from .tech import nm, tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
LIBRARY = "SG13_dev"


def box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def microns(b: db.Box) -> tuple[float, float, float, float]:
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


def cut_size(cut: str) -> float:
    return tech().rule({"Cont": "Cnt_a", "Via1": "V1_a", "TopVia1": "TV1_a", "TopVia2": "TV2_a"}.get(cut, "Vn_a"))


class Canvas:
    """One cell being drawn, with the pins that its LEF will carry."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins: dict[str, list[tuple[str, db.Box]]] = defaultdict(list)
        self.uses: dict[str, str] = {}

    def index(self, name: str) -> int:
        number, datatype = tech().layer(name)
        return self.layout.layer(number, datatype)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> db.Box:
        shape = box(x0, y0, x1, y1)
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def region(self, layer: str, region: db.Region) -> None:
        self.cell.shapes(self.index(layer)).insert(region)

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def pin(self, net: str, metal: str, x0: float, y0: float, x1: float, y1: float, use: str = "SIGNAL") -> None:
        shape = self.rect(metal, x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        if net not in self.pins:
            self.label(metal, net, (x0 + x1) / 2, (y0 + y1) / 2)
        self.pins[net].append((metal, shape))
        self.uses[net] = use

    def cut(self, cut: str, x: float, y: float) -> None:
        half = cut_size(cut) / 2
        self.rect(cut, x - half, y - half, x + half, y + half)

    def via(self, bottom: str, top: str, x: float, y: float, pad: float = 0.39) -> None:
        """A stack of cuts at one point, with a landing pad on every metal between."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.cut(CUTS[(METALS[level], METALS[level + 1])], x, y)
        half = pad / 2
        for level in range(low, high + 1):
            self.rect(METALS[level], x - half, y - half, x + half, y + half)

    def contacts(self, x0: float, y0: float, x1: float, y1: float) -> int:
        """Fills the area with Cont squares at minimum pitch, centred; returns how many."""
        size, space = tech().rule("Cnt_a"), tech().rule("Cnt_b")
        pitch = size + space
        grid = tech().grid
        columns = int((x1 - x0 - size) // pitch + 1e-9) + 1 if x1 - x0 >= size - 1e-9 else 0
        rows = int((y1 - y0 - size) // pitch + 1e-9) + 1 if y1 - y0 >= size - 1e-9 else 0
        left = x0 + round(((x1 - x0) - (columns - 1) * pitch - size) / 2 / grid) * grid
        bottom = y0 + round(((y1 - y0) - (rows - 1) * pitch - size) / 2 / grid) * grid
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect("Cont", x, y, x + size, y + size)
        return columns * rows

    def place(self, pcell: str, params: dict, x: float, y: float) -> db.Instance:
        variant = self.layout.create_cell(pcell, LIBRARY, params)
        if variant is None:
            raise RuntimeError(f"the kit's library {LIBRARY} has no PCell {pcell}")
        return self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))

    def shapes_of(self, instance: db.Instance, layer: str) -> list[db.Box]:
        index = self.index(layer)
        found = []
        for item in instance.cell.begin_shapes_rec(index):
            shape = item.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.bbox().transformed(item.trans()).transformed(instance.trans))
        return found

    def texts_of(self, instance: db.Instance, layer: str) -> dict[str, db.Point]:
        index = self.index(layer)
        found = {}
        for item in instance.cell.begin_shapes_rec(index):
            if item.shape().is_text():
                text = item.shape().text.transformed(item.trans()).transformed(instance.trans)
                found[text.string] = db.Point(text.x, text.y)
        return found

    def finish(self) -> db.Cell:
        """Moves the drawing so that its bounding box starts at the origin."""
        corner = self.cell.bbox().p1
        shift = db.Trans(db.Vector(-corner.x, -corner.y))
        self.cell.transform(shift)
        for net, shapes in self.pins.items():
            self.pins[net] = [(metal, shape.transformed(shift)) for metal, shape in shapes]
        return self.cell


def macro(canvas: Canvas):
    """The LEF abstract of a finished canvas: its pins, and all other metal as obstruction."""
    from .lef import ROUTING_LAYERS, Macro, Pin, Rect

    cell = canvas.cell
    width, height = cell.bbox().width() / 1000, cell.bbox().height() / 1000
    pins = []
    taken = {metal: db.Region() for metal in ROUTING_LAYERS}
    for net in canvas.pins:
        rects = []
        for metal, shape in canvas.pins[net]:
            rects.append(Rect(metal, *microns(shape)))
            taken[metal].insert(shape)
        direction = "INOUT"
        pins.append(Pin(net, direction, canvas.uses[net], tuple(rects)))

    obstructions = []
    for metal in ROUTING_LAYERS:
        drawn = db.Region(cell.begin_shapes_rec(canvas.index(metal))).merged()
        for polygon in (drawn - taken[metal]).each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                obstructions.append(Rect(metal, *microns(piece.bbox())))
    return Macro(cell.name, width, height, tuple(pins), tuple(obstructions))
