"""sg13_lv or sg13_hv devices side by side in one row, with dummies, routed by net name, inside tap rings."""

from __future__ import annotations

from dataclasses import dataclass

from .. import validate
from ..spice import Instance, Subckt
from ..tech import kit_length, snap, tech
from .guard_ring import GuardRing

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}
RAILS = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd", "sg13_hv_nmos": "vss"}
LIMITS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "nmos", "sg13_hv_nmos": "nmosHV"}
THICK_OXIDE = ("sg13_hv_nmos",)
DUMMY = "D"

UNIT_SPACE = 0.40
TRACK_PITCH = 0.60
TRACK_WIDTH = 0.30
CLEARANCE = 0.50
GATE_PAD = 0.30
GATE_NECK = 0.18
RING_GAP = 1.0
GROUP_GAP = 3.5
STUB_PAD = (0.21, 0.29)


@dataclass(frozen=True)
class MosDevice:
    """One unit device of a row. A letter of the row's pattern places one of it."""

    letter: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str

    def __post_init__(self):
        validate.typed(self, "letter", self.letter, str)
        if len(self.letter) != 1 or not self.letter.isalpha() or self.letter == DUMMY:
            validate.fail(self, "letter", self.letter, f"one letter other than {DUMMY}, which marks a dummy")
        validate.choice(self, "model", self.model, tuple(MODELS))
        prefix = LIMITS[self.model]
        for field, size in (("w", "W"), ("l", "L")):
            value = getattr(self, field)
            rule = f"{prefix}_min{size}"
            validate.length(self, field, value, kit_length(rule), f"the kit's minimum {size} of {self.model}, {rule}")
            rule = f"{prefix}_max{size}"
            if value > kit_length(rule) + 1e-9:
                validate.fail(self, field, value, f"above {kit_length(rule):g} um (the kit's maximum {size} of {self.model}, {rule})")
        for field in ("drain", "gate", "source"):
            validate.name(self, field, getattr(self, field))

    @property
    def bulk(self) -> str:
        return RAILS[self.model]


def check_row(owner, devices: tuple[MosDevice, ...], pattern: str) -> None:
    validate.typed(owner, "devices", devices, tuple)
    if not devices or not all(isinstance(d, MosDevice) for d in devices):
        validate.fail(owner, "devices", devices, "a tuple of MosDevice")
    letters = [d.letter for d in devices]
    if len(set(letters)) != len(letters):
        validate.fail(owner, "devices", letters, "each device has its own letter")
    validate.typed(owner, "pattern", pattern, str)
    unknown = set(pattern) - set(letters) - {DUMMY}
    if unknown:
        validate.fail(owner, "pattern", pattern, f"letter {''.join(sorted(unknown))} names no device")
    missing = set(letters) - set(pattern)
    if missing:
        validate.fail(owner, "pattern", pattern, f"device {''.join(sorted(missing))} is not placed")
    by_letter = {d.letter: d for d in devices}
    models = [by_letter[c].model if c != DUMMY else None for c in pattern]
    kinds = [m for m in models if m]
    thick = {m in THICK_OXIDE for m in kinds}
    if len(thick) > 1:
        validate.fail(owner, "pattern", pattern, (
            "thick-oxide (sg13_hv) and thin-oxide (sg13_lv) units do not share a row, whose ThickGateOx "
            "would have to clear thin-oxide Activ, gates and NWell (TGO.b, TGO.d, NW.d1)"
        ))
    if "sg13_lv_pmos" in kinds and "sg13_lv_nmos" in kinds:
        first = models.index("sg13_lv_pmos")
        run = [m for m in models[first:] if m]
        if any(m != "sg13_lv_pmos" for m in run):
            validate.fail(owner, "pattern", pattern, "PMOS units must form one group at the right end of the row")


def row_netlist(name: str, ports: tuple[str, ...], devices: tuple[MosDevice, ...], pattern: str, title: str) -> str:
    by_letter = {d.letter: d for d in devices}
    instances = []
    for index, letter in enumerate(pattern):
        device = by_letter[letter] if letter != DUMMY else dummy_for(pattern, index, by_letter)
        nets = (device.drain, device.gate, device.source) if letter != DUMMY else (device.bulk,) * 3
        params = (("w", f"{device.w:g}u"), ("l", f"{device.l:g}u"), ("ng", "1"))
        # SPICE names ignore case, so the place in the row keeps a and A apart
        instances.append(Instance(f"M{index + 1}{letter}", (*nets, device.bulk), device.model, params))
    return Subckt(name, ports, tuple(instances), title=title).text()


def dummy_for(pattern: str, index: int, by_letter: dict[str, MosDevice]) -> MosDevice:
    """A dummy copies its nearest neighbour's model and size."""
    for distance in range(1, len(pattern)):
        for probe in (index - distance, index + distance):
            if 0 <= probe < len(pattern) and pattern[probe] != DUMMY:
                return by_letter[pattern[probe]]
    raise ValueError("a row of dummies alone has no device to copy")


def draw_row(layout, name: str, devices: tuple[MosDevice, ...], pattern: str, ports: tuple[str, ...]):
    """Draws the row. Drain and source nets run on Metal2 tracks above the row, gates on tracks below;
    a net on both sides is joined by a Metal3 jumper at the right end. Rails reach the rings."""
    from ..draw import Canvas, microns

    canvas = Canvas(layout, name)
    by_letter = {d.letter: d for d in devices}

    # units
    units = []
    x = 0.0
    for index, letter in enumerate(pattern):
        device = by_letter[letter] if letter != DUMMY else dummy_for(pattern, index, by_letter)
        if units and units[-1]["device"].model != device.model:
            x = snap(x + GROUP_GAP)
        instance = canvas.place(MODELS[device.model], {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": 1}, x, 0.0)
        strips = sorted(microns(b) for b in canvas.shapes_of(instance, "Metal1"))
        gate = microns(canvas.shapes_of(instance, "GatPoly")[0])
        activ = microns(instance.bbox_per_layer(canvas.index("Activ")))
        if letter == DUMMY:
            nets = {"d": device.bulk, "g": device.bulk, "s": device.bulk}
        else:
            nets = {"d": device.drain, "g": device.gate, "s": device.source}
        units.append(dict(device=device, strips=(strips[0], strips[-1]), gate=gate, nets=nets, dummy=letter == DUMMY))
        x = snap(activ[2] + UNIT_SPACE)

    # one implant over the PMOS group, so that the units' own pSD leaves no narrow gap
    implants = [b for b in canvas.cell.each_inst() for b in [b.bbox_per_layer(canvas.index("pSD"))] if not b.empty()]
    if implants:
        merged = implants[0]
        for extra in implants[1:]:
            merged = merged + extra
        canvas.rect("pSD", *microns(merged))

    height = max(u["device"].w for u in units)
    rails = {u["device"].bulk for u in units}

    # gate contacts below the channel
    for unit in units:
        gx0, gy0, gx1, _ = unit["gate"]
        centre = snap((gx0 + gx1) / 2)
        half = GATE_PAD / 2
        top = gy0 - GATE_NECK
        canvas.rect("GatPoly", gx0, top - 0.01, gx1, gy0 + 0.01)
        canvas.rect("GatPoly", min(gx0, centre - half), top - GATE_PAD, max(gx1, centre + half), top)
        canvas.contacts(centre - 0.08, top - half - 0.08, centre + 0.08, top - half + 0.08)
        unit["gate_pad"] = (centre, top - half)

    # one ThickGateOx over a thick-oxide row, gate pads included
    if any(u["device"].model in THICK_OXIDE for u in units):
        oxide = microns(canvas.cell.bbox_per_layer(canvas.index("ThickGateOx")))
        pad_bottom = min(u["gate_pad"][1] for u in units) - GATE_PAD / 2
        canvas.rect("ThickGateOx", oxide[0], min(oxide[1], snap(pad_bottom - tech().rule("TGO_c"))), oxide[2], oxide[3])

    # tracks: drain and source nets above, gate nets below, rails excluded from the gate side
    order = []
    for unit in units:
        for key in ("s", "d"):
            if unit["nets"][key] not in order:
                order.append(unit["nets"][key])
    upper = order
    lower = []
    for unit in units:
        net = unit["nets"]["g"]
        if net not in rails and net not in lower:
            lower.append(net)
    above = {net: snap(height + CLEARANCE + (i + 0.5) * TRACK_PITCH) for i, net in enumerate(upper)}
    gate_level = min(pad[1] for pad in (u["gate_pad"] for u in units)) - 0.16
    below = {net: snap(gate_level - CLEARANCE - (i + 0.5) * TRACK_PITCH) for i, net in enumerate(lower)}

    row_left = 0.0
    row_right = max(microns(canvas.cell.bbox_per_layer(canvas.index("Activ")))[2], 0.0)
    jumpers = [net for net in lower if net in above]
    jumper_x = {net: snap(row_right + 0.6 + i * TRACK_PITCH) for i, net in enumerate(jumpers)}
    right_end = max(jumper_x.values(), default=row_right) + 0.6

    # rings: an ntap ring around the PMOS group, a ptap ring around the NMOS part or the whole row
    top_y = max(above.values()) + TRACK_PITCH
    bottom_y = min(list(below.values()) + [gate_level]) - TRACK_PITCH
    rings = []
    pmos_units = [u for u in units if u["device"].bulk == "vdd"]
    nmos_units = [u for u in units if u["device"].bulk == "vss"]
    width = 1.0
    if pmos_units and nmos_units:
        px0 = pmos_units[0]["strips"][0][0] - RING_GAP
        ntap = GuardRing("ntap1", tuple(snap(v) for v in (px0, bottom_y - RING_GAP, right_end, top_y + RING_GAP)), width)
        x0, y0, x1, y1 = ntap.outer
        ptap = GuardRing("ptap1", tuple(snap(v) for v in (row_left - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP)), width)
        rings = [(ntap, "vdd"), (ptap, "vss")]
    else:
        kind = "ntap1" if pmos_units else "ptap1"
        ring = GuardRing(kind, tuple(snap(v) for v in (row_left - RING_GAP, bottom_y - RING_GAP, right_end, top_y + RING_GAP)), width)
        rings = [(ring, "vdd" if pmos_units else "vss")]
    ring_of = {net: ring for ring, net in rings}

    # stubs from drains and sources up to their tracks
    for unit in units:
        for key, strip in zip(("s", "d"), unit["strips"]):
            net = unit["nets"][key]
            sx = snap((strip[0] + strip[2]) / 2)
            ty = above[net]
            canvas.rect("Metal1", strip[0], strip[3] - 0.01, strip[2], ty)
            via_pad(canvas, sx, ty)

    # gate stubs down to their tracks, or for rail gates down to the ring
    for unit in units:
        cx, cy = unit["gate_pad"]
        net = unit["nets"]["g"]
        canvas.rect("Metal1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
        if net in rails:
            ring = ring_of[net]
            canvas.rect("Metal1", cx - 0.08, ring.box[1] - ring.width / 2, cx + 0.08, cy)
        else:
            ty = below[net]
            canvas.rect("Metal1", cx - 0.08, ty, cx + 0.08, cy)
            via_pad(canvas, cx, ty)

    # tracks on Metal2; rail tracks run out onto a ring side
    spans = {}
    for unit in units:
        for key, strip in zip(("s", "d"), unit["strips"]):
            net = unit["nets"][key]
            sx = snap((strip[0] + strip[2]) / 2)
            lo, hi = spans.get(("u", net), (sx, sx))
            spans[("u", net)] = (min(lo, sx), max(hi, sx))
        if unit["nets"]["g"] in below:
            net = unit["nets"]["g"]
            cx = unit["gate_pad"][0]
            lo, hi = spans.get(("l", net), (cx, cx))
            spans[("l", net)] = (min(lo, cx), max(hi, cx))

    for (side, net), (lo, hi) in spans.items():
        y = above[net] if side == "u" else below[net]
        half = TRACK_WIDTH / 2
        if net in rails:
            ring = ring_of[net]
            rx = snap(ring.box[0] - ring.width / 2)
            canvas.rect("Metal2", rx - 0.195, y - half, hi + half, y + half)
            canvas.cut("Via1", rx, y)
            continue
        end = jumper_x[net] if net in jumper_x else max(hi, lo + 1.0)
        if net in ports:
            canvas.pin(net, "Metal2", lo - half, y - half, end + half, y + half)
        else:
            canvas.rect("Metal2", lo - half, y - half, end + half, y + half)
        if net in jumper_x:
            canvas.cut("Via2", jumper_x[net], y)

    for net, jx in jumper_x.items():
        canvas.rect("Metal3", jx - TRACK_WIDTH / 2, below[net] - 0.15, jx + TRACK_WIDTH / 2, above[net] + 0.15)

    for ring, net in rings:
        ring.draw(canvas, net)
    return canvas


def via_pad(canvas, x: float, y: float) -> None:
    half_w, half_h = STUB_PAD[0] / 2, STUB_PAD[1] / 2
    canvas.rect("Metal1", x - half_w, y - half_h, x + half_w, y + half_h)
    canvas.cut("Via1", x, y)


@dataclass(frozen=True)
class MosRow:
    name: str
    devices: tuple[MosDevice, ...]
    pattern: str
    ports: tuple[str, ...]

    def __post_init__(self):
        validate.name(self, "name", self.name)
        check_row(self, self.devices, self.pattern)
        validate.typed(self, "ports", self.ports, tuple)
        nets = {n for d in self.devices for n in (d.drain, d.gate, d.source, d.bulk)}
        rails = {d.bulk for d in self.devices}
        if not set(self.ports) <= nets or not rails <= set(self.ports) or len(set(self.ports)) != len(self.ports):
            validate.fail(self, "ports", self.ports, f"distinct nets of the row ({' '.join(sorted(nets))}), rails included")

    def spice(self) -> str:
        oxide = "sg13_hv" if any(d.model in THICK_OXIDE for d in self.devices) else "sg13_lv"
        return row_netlist(self.name, self.ports, self.devices, self.pattern, f"{oxide} row {self.pattern}")

    def draw(self, layout):
        return draw_row(layout, self.name, self.devices, self.pattern, self.ports)


def nmos(letter, w, l, drain, gate, source):
    return MosDevice(letter, "sg13_lv_nmos", w, l, drain, gate, source)


def pmos(letter, w, l, drain, gate, source):
    return MosDevice(letter, "sg13_lv_pmos", w, l, drain, gate, source)


def hv_nmos(letter, w, l, drain, gate, source):
    return MosDevice(letter, "sg13_hv_nmos", w, l, drain, gate, source)


SIZES = (
    MosRow(
        "mos_row_pair",
        (nmos("A", 4.0, 2.0, "da", "ga", "tail"), nmos("B", 4.0, 2.0, "db", "gb", "tail")),
        "DABBAD",
        ("da", "db", "ga", "gb", "tail", "vss"),
    ),
    MosRow(
        "mos_row_switch",
        (nmos("T", 0.15, 0.13, "d", "g", "mid"), nmos("U", 0.15, 0.13, "mid", "g", "s")),
        "DTUD",
        ("d", "g", "s", "vss"),
    ),
    MosRow(
        "mos_row_inverter",
        (nmos("N", 1.0, 0.13, "y", "a", "vss"), pmos("P", 2.0, 0.13, "y", "a", "vdd")),
        "DNDDPD",
        ("a", "y", "vdd", "vss"),
    ),
    MosRow("mos_row_hv_switch", (hv_nmos("T", 0.3, 0.45, "d", "g", "s"),), "DTD", ("d", "g", "s", "vss")),
    MosRow(
        "mos_row_hv_stack",
        (hv_nmos("T", 0.3, 0.45, "d", "g", "mid"), hv_nmos("U", 0.3, 0.45, "mid", "g", "s")),
        "DTUD",
        ("d", "g", "s", "vss"),
    ),
    MosRow("mos_row_hv_wide", (hv_nmos("W", 1.0, 0.45, "d", "g", "s"),), "DWWD", ("d", "g", "s", "vss")),
)
