"""Guard-ring check: every HBT and MOS device of a cell inside a closed tap ring of the right kind."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tech import nm
from . import CheckError, read_cell, region, run, where

NEEDS = {"npn13G2": "ptap", "nmos": "ptap", "pmos": "ntap"}


# One missing contact at the minimum Cont pitch (Cnt.a 0.16 um plus Cnt.b 0.18 um)
# leaves 0.52 um, so gaps up to 0.50 um count as closed. The margin over one pitch is
# needed because GuardRing centres each side's contacts, which widens the corner gaps.
CONTACT_GAP = 0.50


@dataclass(frozen=True)
class Device:
    kind: str
    body: db.Region
    centre: db.Point

    @property
    def needs(self) -> str:
        return NEEDS[self.kind]


def devices(cell: db.Cell) -> list[Device]:
    found = []

    # npn13G2 by its emitter window, with the TRANS marker around it
    marker = region(cell, "TRANS")
    for window in region(cell, "EmWind").each():
        body = (db.Region(window) + marker.interacting(db.Region(window))).merged()
        found.append(Device("npn13G2", body, window.bbox().center()))

    # MOS by its channel, PMOS when the channel sits in NWell
    well = region(cell, "NWell")
    channels = region(cell, "GatPoly") & region(cell, "Activ")
    for channel in channels.each():
        body = db.Region(channel)
        kind = "pmos" if not body.interacting(well).is_empty() else "nmos"
        found.append(Device(kind, body, channel.bbox().center()))
    return found


def layers(cell: db.Cell) -> dict[str, db.Region]:
    activ, implant, well = region(cell, "Activ"), region(cell, "pSD"), region(cell, "NWell")
    half = nm(CONTACT_GAP / 2)
    return {
        "ptap": (activ & implant) - well,
        "ntap": (activ & well) - implant,
        "Metal1": region(cell, "Metal1"),
        "contacts": region(cell, "Cont").sized(half),
    }


def enclosed(body: db.Region, ring: db.Region) -> bool:
    holes = ring.merged().holes()
    return body.inside(holes).count() == body.count()


def verdict(device: Device, drawn: dict[str, db.Region]) -> str | None:
    """None when the device sits in a closed ring of its tap kind, else why not."""
    tap = drawn[device.needs]
    ring = tap & drawn["Metal1"] & drawn["contacts"]
    if enclosed(device.body, ring):
        return None

    other = "ntap" if device.needs == "ptap" else "ptap"
    if enclosed(device.body, drawn[other] & drawn["Metal1"] & drawn["contacts"]):
        reason = f"it sits in a closed {other} ring instead"
    elif not enclosed(device.body, tap):
        reason = f"no closed {device.needs} Activ surrounds it"
    elif not enclosed(device.body, tap & drawn["Metal1"]):
        reason = f"its {device.needs} Activ is closed but the Metal1 over it is not"
    else:
        reason = f"the ring's contacts leave a gap wider than {CONTACT_GAP:.2f} um"
    return f"not inside a closed {device.needs} ring ({reason})"


def judge_cell(gds: Path, report=print) -> bool:
    _, cell = read_cell(gds)
    found = devices(cell)
    if not found:
        raise CheckError(f"{gds}: no devices (no EmWind window and no GatPoly over Activ)")

    drawn = layers(cell)
    passed = True
    for kind in NEEDS:
        mine = [device for device in found if device.kind == kind]
        misses = [(device, verdict(device, drawn)) for device in mine]
        misses = [(device, reason) for device, reason in misses if reason]
        for device, reason in misses:
            report(f"{cell.name}: {kind} at {where(cell, device.centre)} {reason}")
        if mine and not misses:
            report(f"{cell.name}: {len(mine)} {kind} inside a closed {NEEDS[kind]} ring")
        passed &= not misses
    return passed


def main(argv: list[str] | None = None) -> int:
    print(f"guard ring: tap Activ and Metal1 and Cont, contacts at most {CONTACT_GAP:.2f} um apart")
    return run(lambda gds, _: judge_cell(gds), "guard ring", "Every device of each cell inside a closed tap ring", argv)


if __name__ == "__main__":
    sys.exit(main())
