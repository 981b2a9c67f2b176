"""Every primitive that netlists/supervisor.spice instantiates, by subcircuit name."""

from ..primitives import HbtPair
from ..primitives.cap_array import CapArray
from ..primitives.divider import Divider
from ..primitives.mirror import Mirror
from ..primitives.mos_row import MosRow, nmos, pmos

UNIT_L = 80.0


def spread(counts: dict[str, int]) -> str:
    """Interleaves segment letters evenly along a row, mirrored about its middle."""
    half = {letter: count // 2 for letter, count in counts.items()}
    odd = [letter for letter, count in counts.items() if count % 2]
    total = sum(half.values())
    slots = []
    for letter, count in half.items():
        slots += [((k + 0.5) / count, letter) for k in range(count)] if count else []
    left = "".join(letter for _, letter in sorted(slots))
    middle = "".join(odd)
    assert len(left) == total
    return left + middle + left[::-1]


def row(ratios: tuple[int, ...]) -> str:
    return "D" + spread(dict(zip("ABCEFGH", ratios))) + "D"


def resistor(name: str, units: int, l: float = UNIT_L) -> Divider:
    return Divider(name, (units,), w=0.5, l=l, pattern="A" * units)


def switch(name: str, w: float, l: float, stack: int, gate: str = "g") -> MosRow:
    """NMOS switch, stacked so that its leakage at 125 C stays small."""
    letters = "TUVW"[:stack]
    nets = ["d"] + [f"m{k}" for k in range(1, stack)] + ["s"]
    devices = tuple(nmos(letter, w, l, nets[k], gate, nets[k + 1]) for k, letter in enumerate(letters))
    return MosRow(name, devices, "D" + letters + "D", ("d", gate, "s", "vss"))


HBT_CORE = HbtPair("sv_hbt_core", (8, 64), ("BBBBBBBB", "BBBBBBBB", "BBBBBBBB", "BBAAAABB", "BBBBBBBB", "BBAAAABB", "BBBBBBBB", "BBBBBBBB", "BBBBBBBB"))
HBT_CTAT = HbtPair("sv_hbt_ctat", (1, 1), ("AB",))
HBT_REPLICA = HbtPair("sv_hbt_replica", (2, 2), ("ABBA",))

MIRROR_PTAT = Mirror(
    "sv_mirror_ptat", "sg13_lv_pmos", (4, 4, 2, 5, 4, 2), w=4.0, l=10.0,
    pattern=row((4, 4, 2, 5, 4, 2)),
)
MIRROR_CTAT = Mirror("sv_mirror_ctat", "sg13_lv_pmos", (2, 8, 8), w=4.0, l=10.0, pattern=row((2, 8, 8)))
MIRROR_REPLICA = Mirror("sv_mirror_replica", "sg13_lv_pmos", (2, 2), w=1.0, l=10.0, pattern=row((2, 2)))
MIRROR_BIAS = Mirror("sv_mirror_bias", "sg13_lv_nmos", (4, 8, 1, 4, 2), w=0.5, l=4.0, pattern=row((4, 8, 1, 4, 2)))
MIRROR_LOOP = Mirror("sv_mirror_loop", "sg13_lv_nmos", (1, 1), w=0.5, l=10.0, pattern="DABD")
MIRROR_LOAD = Mirror("sv_mirror_load", "sg13_lv_pmos", (1, 1), w=2.0, l=4.0, pattern="DABD")

PAIR = MosRow(
    "sv_pair",
    (nmos("A", 2.0, 4.0, "da", "ga", "tail"), nmos("B", 2.0, 4.0, "db", "gb", "tail")),
    "DABBAD",
    ("da", "db", "ga", "gb", "tail", "vss"),
)
STAGE = MosRow("sv_stage", (pmos("P", 1.0, 1.0, "y", "a", "vdd"),), "DPD", ("a", "y", "vdd"))
PULLUP = MosRow(
    "sv_pullup",
    tuple(pmos(letter, 0.15, 10.0, d, "g", s) for letter, d, s in (("P", "d", "m1"), ("Q", "m1", "m2"), ("R", "m2", "m3"), ("S", "m3", "vdd"))),
    "DPQRSD",
    ("d", "g", "vdd"),
)
INVERTER = MosRow("sv_inverter", (nmos("N", 0.5, 0.13, "y", "a", "vss"), pmos("P", 1.0, 0.13, "y", "a", "vdd")), "DNDDPD", ("a", "y", "vdd", "vss"))
STARVED = MosRow("sv_inverter_starved", (nmos("N", 0.15, 4.0, "y", "a", "vss"), pmos("P", 0.15, 4.0, "y", "a", "vdd")), "DNDDPD", ("a", "y", "vdd", "vss"))
NAND = MosRow(
    "sv_nand",
    (nmos("N", 0.5, 0.13, "y", "a", "n1"), nmos("M", 0.5, 0.13, "n1", "b", "vss"), pmos("P", 1.0, 0.13, "y", "a", "vdd"), pmos("Q", 1.0, 0.13, "y", "b", "vdd")),
    "DNMDDPQD",
    ("a", "b", "y", "vdd", "vss"),
)
SWITCH_LONG = switch("sv_switch_long", 0.15, 10.0, 2)
SWITCH_START = switch("sv_switch_start", 0.15, 10.0, 4)
SWITCH_TAP = switch("sv_switch_tap", 1.0, 0.13, 1)

R1 = resistor("sv_r1", 13)
R2 = resistor("sv_r2", 87)
R3 = resistor("sv_r3", 108, l=UNIT_L / 2)
RX = resistor("sv_rx", 48)
RZ = resistor("sv_rz", 36)
DIVIDER = Divider("sv_divider", (29, 39, 4), w=0.5, l=UNIT_L, pattern=spread({"A": 29, "B": 39, "C": 4}))

C_LOOP = CapArray("sv_cap_loop", 9.0, 4, 4)
C_READY = CapArray("sv_cap_ready", 9.0, 2, 2)

PARTS = (
    HBT_CORE, HBT_CTAT, HBT_REPLICA,
    MIRROR_PTAT, MIRROR_CTAT, MIRROR_REPLICA, MIRROR_BIAS, MIRROR_LOOP, MIRROR_LOAD,
    PAIR, STAGE, PULLUP, INVERTER, STARVED, NAND, SWITCH_LONG, SWITCH_START, SWITCH_TAP,
    R1, R2, R3, RX, RZ, DIVIDER, C_LOOP, C_READY,
)
