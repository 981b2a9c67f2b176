"""Current mirrors of sg13_lv units, with an optional stacked-L cascode."""

from __future__ import annotations

from dataclasses import dataclass

from .. import validate
from ..tech import kit_length
from .mos_row import DUMMY, RAILS, MosDevice, check_row, draw_row, row_netlist

BRANCH_LETTERS = "ABCEFGH"


@dataclass(frozen=True)
class Mirror:
    """Branch 0 is the diode-connected input. With stacked_l set, every unit is a long device of that
    length under a short one of length l, on one gate; pattern letters then stand for such pairs."""

    name: str
    model: str
    ratios: tuple[int, ...]
    w: float
    l: float
    pattern: str
    stacked_l: float | None = None

    def __post_init__(self):
        validate.name(self, "name", self.name)
        validate.choice(self, "model", self.model, ("sg13_lv_nmos", "sg13_lv_pmos"))
        validate.typed(self, "ratios", self.ratios, tuple)
        if len(self.ratios) < 2 or len(self.ratios) > len(BRANCH_LETTERS):
            validate.fail(self, "ratios", self.ratios, f"an input and 1 to {len(BRANCH_LETTERS) - 1} outputs")
        if not all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in self.ratios):
            validate.fail(self, "ratios", self.ratios, "whole numbers of unit devices, at least 1")
        validate.length(self, "w", self.w, kit_length("nmos_minW"), "the kit's minimum W")
        validate.length(self, "l", self.l, kit_length("nmos_minL"), "the kit's minimum L")
        if self.stacked_l is not None:
            validate.length(self, "stacked_l", self.stacked_l, self.l + 0.005, "longer than l, the upper device")
        validate.typed(self, "pattern", self.pattern, str)
        for index, count in enumerate(self.ratios):
            placed = self.pattern.count(BRANCH_LETTERS[index])
            if placed != count:
                validate.fail(self, "pattern", self.pattern, f"places {placed} units of branch {BRANCH_LETTERS[index]}, the ratio asks {count}")
        extra = set(self.pattern) - set(BRANCH_LETTERS[: len(self.ratios)]) - {DUMMY}
        if extra:
            validate.fail(self, "pattern", self.pattern, f"letter {''.join(sorted(extra))} is no branch of this mirror")
        check_row(self, self.devices(), self.unit_pattern())

    @property
    def rail(self) -> str:
        return RAILS[self.model]

    @property
    def ports(self) -> tuple[str, ...]:
        return ("in", *(f"out{k}" for k in range(1, len(self.ratios))), self.rail)

    def branch_net(self, index: int) -> str:
        return "in" if index == 0 else f"out{index}"

    def devices(self) -> tuple[MosDevice, ...]:
        found = []
        for index in range(len(self.ratios)):
            letter = BRANCH_LETTERS[index]
            drain = self.branch_net(index)
            if self.stacked_l is None:
                found.append(MosDevice(letter, self.model, self.w, self.l, drain, "in", self.rail))
            else:
                middle = f"x{letter.lower()}"
                found.append(MosDevice(letter.lower(), self.model, self.w, self.stacked_l, middle, "in", self.rail))
                found.append(MosDevice(letter, self.model, self.w, self.l, drain, "in", middle))
        return tuple(found)

    def unit_pattern(self) -> str:
        if self.stacked_l is None:
            return self.pattern
        return "".join(DUMMY * 2 if c == DUMMY else c.lower() + c for c in self.pattern)

    def spice(self) -> str:
        kind = "stacked-L cascode " if self.stacked_l else ""
        title = f"{self.model} {kind}mirror {':'.join(map(str, self.ratios))}"
        return row_netlist(self.name, self.ports, self.devices(), self.unit_pattern(), title)

    def draw(self, layout):
        return draw_row(layout, self.name, self.devices(), self.unit_pattern(), self.ports)


SIZES = (
    Mirror("mirror_n_1to1", "sg13_lv_nmos", (1, 1), w=2.0, l=4.0, pattern="DABD"),
    Mirror("mirror_p_1to4", "sg13_lv_pmos", (1, 4), w=2.0, l=4.0, pattern="DBBABBD"),
    Mirror("mirror_n_1to1to2_cascode", "sg13_lv_nmos", (1, 1, 2), w=2.0, l=1.0, pattern="DCABCD", stacked_l=8.0),
)
