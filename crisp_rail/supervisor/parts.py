"""Every primitive that netlists/supervisor.spice instantiates, by subcircuit name."""

from ..primitives import HbtPair
from ..primitives.cap_array import CapArray
from ..primitives.divider import Divider
from ..primitives.mirror import Mirror
from ..primitives.mos_row import MosRow, hv_nmos, nmos, pmos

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


# rppd of w 0.5 um as the model sees it: one bend adds this much length, and the two heads add
# as much resistance as this length of body at tt, 27 C
BEND_L = 2 / 1.85 * 0.506 + 0.18
HEADS_L = 0.2767


def leg(length: float, bends: int) -> float:
    """The PCell's leg length of one bent unit whose body and heads equal `length` of straight body."""
    return round((length - HEADS_L - bends * BEND_L) / (bends + 1) / 0.005) * 0.005


def resistor(name: str, length: float, segments: int, bends: int) -> Divider:
    """`length` um of straight rppd body with its heads, as a few long bent segments."""
    per = length / segments
    return Divider(name, (segments,), w=0.5, l=leg(per, bends), pattern="A" * segments, bends=bends)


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
    "sv_mirror_ptat", "sg13_lv_pmos", (4, 4, 2, 5, 4, 2, 1), w=4.0, l=10.0,
    pattern=row((4, 4, 2, 5, 4, 2, 1)),
)
MIRROR_CTAT = Mirror("sv_mirror_ctat", "sg13_lv_pmos", (2, 8, 8, 2), w=4.0, l=10.0, pattern=row((2, 8, 8, 2)))
MIRROR_REPLICA = Mirror("sv_mirror_replica", "sg13_lv_pmos", (2, 2), w=1.0, l=10.0, pattern=row((2, 2)))
MIRROR_BIAS = Mirror("sv_mirror_bias", "sg13_lv_nmos", (4, 8, 1, 4, 2), w=0.5, l=4.0, pattern=row((4, 8, 1, 4, 2)))
MIRROR_LOOP = Mirror("sv_mirror_loop", "sg13_lv_nmos", (1, 1), w=0.5, l=10.0, pattern="DABD")
# bias away from the core's gates: an NMOS 4:1 copy, then a PMOS 1:1:1 source for the ramp comparator's
# tail and the limited gates' NMOS bias
MIRROR_TIMER_N = Mirror("sv_mirror_timer_n", "sg13_lv_nmos", (4, 1), w=0.5, l=4.0, pattern=row((4, 1)))
MIRROR_TIMER_P = Mirror("sv_mirror_timer_p", "sg13_lv_pmos", (1, 1, 1), w=1.0, l=4.0, pattern=row((1, 1, 1)))
# The ramp's current: a five-high stack of narrow PMOS units, three on the PTAT gate and two on the
# CTAT gate. In weak inversion a stack carries the harmonic sum of its units' currents, so this one
# carries about a thirty-fifth of tref with a mix of the two that is flat from -40 C to 125 C, and
# every unit sees a gate set by the core's loops rather than by a diode of ours. Narrow units keep
# the junction leakage of the stack's diffusions small at 125 C.
COPY_GATES = "pcpcp"
COPY = MosRow(
    "sv_copy",
    tuple(
        pmos(letter, 1.0, 7.0, f"m{k + 1}" if k < 4 else "y", "gp" if gate == "p" else "gc", f"m{k}" if k else "vdd")
        for k, (letter, gate) in enumerate(zip("ABCEF", COPY_GATES))
    ),
    "DABCEFD",
    ("gp", "gc", "y", "vdd"),
)
# the limited gates' own bias, so that their switching kicks neither the core's gates nor the timer's
DIODE_N = MosRow("sv_diode_n", (nmos("N", 0.5, 4.0, "a", "a", "vss"),), "N", ("a", "vss"))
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
# unmatched, so no dummies
STARVED = MosRow("sv_inverter_starved", (nmos("N", 0.15, 4.0, "y", "a", "vss"), pmos("P", 0.15, 4.0, "y", "a", "vdd")), "NP", ("a", "y", "vdd", "vss"))
# timer and output logic: short NMOS and longer PMOS, which leak least at ff, 125 C
LOGIC_N = (0.15, 0.13)
LOGIC_P = (0.15, 0.3)


def logic(name: str, devices: tuple[tuple[str, str, str, str], ...], ports: tuple[str, ...]) -> MosRow:
    """A static gate of minimum devices, each given as (kind, drain, gate, source)."""
    letters = iter("ABCEFGHIJKLMNOPQRSTUVWXYZabcefghijklmnopqrstuvwxyz")
    units = []
    for kind, drain, gate, source in sorted(devices, key=lambda d: d[0] == "p"):
        size = LOGIC_P if kind == "p" else LOGIC_N
        units.append((nmos if kind == "n" else pmos)(next(letters), *size, drain, gate, source))
    # no dummies: nothing here is matched, and each dummy costs the simulator a device
    n = "".join(u.letter for u in units if u.model == "sg13_lv_nmos")
    p = "".join(u.letter for u in units if u.model == "sg13_lv_pmos")
    return MosRow(name, tuple(units), n + p, ports)


def nand(inputs: tuple[str, ...], y: str, tag: str) -> tuple[tuple[str, str, str, str], ...]:
    chain = [y] + [f"n{tag}{k}" for k in range(1, len(inputs))] + ["vss"]
    pulldown = tuple(("n", chain[k], a, chain[k + 1]) for k, a in enumerate(inputs))
    return tuple(("p", y, a, "vdd") for a in inputs) + pulldown


def nor2(a: str, b: str, y: str, tag: str) -> tuple[tuple[str, str, str, str], ...]:
    return (("p", f"p{tag}", a, "vdd"), ("p", y, b, f"p{tag}"), ("n", y, a, "vss"), ("n", y, b, "vss"))


NOR = logic("sv_nor", nor2("a", "b", "y", "1"), ("a", "b", "y", "vdd", "vss"))
NOR3 = logic(
    "sv_nor3",
    (("p", "p1", "a", "vdd"), ("p", "p2", "b", "p1"), ("p", "y", "c", "p2"), ("n", "y", "a", "vss"), ("n", "y", "b", "vss"), ("n", "y", "c", "vss")),
    ("a", "b", "c", "y", "vdd", "vss"),
)
NAND_LOGIC = logic("sv_nand_logic", nand(("a", "b"), "y", "1"), ("a", "b", "y", "vdd", "vss"))
INVERTER_LOGIC = logic("sv_inverter_logic", (("p", "y", "a", "vdd"), ("n", "y", "a", "vss")), ("a", "y", "vdd", "vss"))
# rst_n driver for 100 fF: low while clr is high or the latch is clear
OUTPUT = MosRow(
    "sv_output",
    (nmos("A", 0.3, 0.13, "y", "a", "vss"), nmos("B", 0.3, 0.13, "y", "b", "vss"),
     pmos("P", 0.6, 0.13, "p1", "a", "vdd"), pmos("Q", 0.6, 0.13, "y", "b", "p1")),
    "ABPQ",
    ("a", "b", "y", "vdd", "vss"),
)
# timer comparator: PMOS pair, x against vref, output high while x is above vref
OSC_COMP = MosRow(
    "sv_osc_comp",
    (nmos("A", 0.5, 4.0, "da", "da", "vss"), nmos("B", 0.5, 4.0, "y", "da", "vss"),
     pmos("P", 1.0, 2.0, "da", "x", "tail"), pmos("Q", 1.0, 2.0, "y", "r", "tail")),
    "DABDDPQD",
    ("x", "r", "y", "tail", "vdd", "vss"),
)
# Readers of slow nodes. A bias unit next to the output limits one side, so that the gate's crowbar
# current never exceeds that unit whatever the input's slope; the other side switches at full strength.
# Next to the rail instead, the node between it and the switch would dump its charge onto the output
# as the switch turns on, which cut a pulse short in a probe of the counted timer.
# Without bias (the core off) the limited side is open, so each sits where a rising supply leaves it
# harmlessly.
# The ramp comparator's output stops near vref plus a PMOS VGS, 0.65 V at ff, 125 C, so its reader has
# two current-source sides, two units of nbl down against one unit of tn up, and a threshold near an
# NMOS VGS.
READER_RAMP = MosRow(
    "sv_reader_ramp",
    (nmos("B", 1.0, 4.0, "y", "bias", "m"), nmos("N", 0.15, 0.13, "m", "a", "vss"), pmos("P", 1.0, 4.0, "y", "pbias", "vdd")),
    "BNP",
    ("a", "y", "bias", "pbias", "vdd", "vss"),
)
READER_LOCK = MosRow(
    "sv_reader_lock",
    (nmos("B", 1.0, 4.0, "y", "bias", "m"), nmos("N", 0.15, 0.13, "m", "a", "vss"), pmos("P", 0.15, 4.0, "y", "a", "vdd")),
    "BNP",
    ("a", "y", "bias", "vdd", "vss"),
)
INVERTER_LIMN = MosRow(
    "sv_inverter_limn",
    (nmos("B", 0.5, 4.0, "y", "bias", "m"), nmos("N", *LOGIC_N, "m", "a", "vss"), pmos("P", *LOGIC_P, "y", "a", "vdd")),
    "BNP",
    ("a", "y", "bias", "vdd", "vss"),
)
# pull-up limited by a PMOS bias unit
NOR_LIMP = MosRow(
    "sv_nor_limp",
    (nmos("A", *LOGIC_N, "y", "a", "vss"), nmos("C", *LOGIC_N, "y", "b", "vss"), pmos("B", 1.0, 4.0, "y", "bias", "m"),
     pmos("P", *LOGIC_P, "m", "b", "p1"), pmos("Q", *LOGIC_P, "p1", "a", "vdd")),
    "ACBPQ",
    ("a", "b", "y", "bias", "vdd", "vss"),
)
# Fast assertion path. Every PMOS of the held rows has its NWell on the held node that the row's
# "vdd" port joins, so that no junction to the falling rail drains it.
#
# h follows vdd up through a source of one tn unit and down through one hb unit, a few nA on its
# 11.8 pF (about 1 mV/us at ss, -40 C), so the slow detector sees a fall as a drop of vdd below h.
# Its four-high stack on gp carries a quarter of the unit on the rail side; the NMOS mirror turns it
# into a pull-down on f2 against that unit, and f2 low lets h drive g.
FAST_HELD = MosRow(
    "sv_fast_held",
    (pmos("B", 2.0, 10.0, "hm", "hb", "vdd"), pmos("H", 1.0, 10.0, "hb", "hb", "vdd"),
     pmos("P", 1.0, 10.0, "m1", "gp", "vdd"), pmos("Q", 1.0, 10.0, "m2", "gp", "m1"),
     pmos("R", 1.0, 10.0, "m3", "gp", "m2"), pmos("S", 1.0, 10.0, "f1", "gp", "m3"),
     pmos("F", 0.5, 0.5, "g", "f2", "vdd")),
    "BHPQRSF",
    ("hm", "hb", "gp", "f1", "f2", "g", "vdd"),
)
FAST_SOURCE = MosRow(
    "sv_fast_source",
    (pmos("A", 1.0, 4.0, "hm", "tn", "vdd"), pmos("U", 1.0, 10.0, "f2", "gp", "vdd")),
    "AU",
    ("tn", "gp", "hm", "f2", "vdd"),
)
# The fast detector's own held node hf follows vdd up at one wide unit and down as fast as the drop
# turns on its wide device, so it sits near the troughs of a ripple, while a fall faster than about
# 0.1 V/us leaves it behind and the narrow device pulls f up against one nbl unit.
FAST_SENSE = MosRow(
    "sv_fast_sense",
    (pmos("W", 4.0, 2.0, "rail", "gp", "vdd"), pmos("N", 0.4, 2.0, "f", "gp", "vdd")),
    "WN",
    ("rail", "gp", "f", "vdd"),
)
FAST_SINK = MosRow(
    "sv_fast_sink",
    (nmos("A", 0.5, 10.0, "hb", "nbl", "m1"), nmos("B", 0.5, 10.0, "m1", "nbl", "m2"),
     nmos("C", 0.5, 10.0, "m2", "nbl", "m3"), nmos("E", 0.5, 10.0, "m3", "nbl", "vss"),
     nmos("K", 0.5, 4.0, "f", "nbl", "vss"), nmos("L", 0.15, 10.0, "g", "nbl", "vss")),
    "ABCEKL",
    ("hb", "f", "g", "nbl", "vss"),
)
# The slow detector's mirror is thick-oxide. At ff, 125 C a thin-oxide diode at a few nA sits below
# 0.1 V, so its VDS is too small to saturate it and its copy at the full rail carries several times
# more. Minimum thin-oxide devices, which leak little there, mismatch by tens of mV, and one sample in
# 40 at ff, -40 C sat near firing at rest.
FAST_MIRROR = MosRow(
    "sv_fast_mirror",
    (hv_nmos("G", 1.0, 1.0, "f1", "f1", "vss"), hv_nmos("M", 1.0, 1.0, "f2", "f1", "vss")),
    "GM",
    ("f1", "f2", "vss"),
)
# Either detector pulls the guard's reader output low at once, and the fast one rst_n too.
FAST_CLEAR = MosRow(
    "sv_fast_clear",
    (nmos("A", 0.3, 0.13, "y", "f", "vss"), nmos("B", 0.3, 0.13, "z", "f", "vss"), nmos("C", 0.3, 0.13, "y", "g", "vss")),
    "ABC",
    ("y", "z", "f", "g", "vss"),
)

# thick-oxide, so that it leaks little at ff, 125 C
SWITCH_RAMP = MosRow("sv_switch_ramp", (hv_nmos("T", 0.3, 0.45, "d", "g", "s"),), "T", ("d", "g", "s", "vss"))
SWITCH_LONG = switch("sv_switch_long", 0.15, 10.0, 2)
SWITCH_START = switch("sv_switch_start", 0.15, 10.0, 4)
SWITCH_TAP = switch("sv_switch_tap", 1.0, 0.13, 1)

# the values of the first build, which had units of 80 um (R3 of 40 um), each with its heads
UNIT = UNIT_L + HEADS_L
# Legs of 75 um to 80 um, as tall as the first build's units. The rppd body is the first build's, and
# the bends' heads make each part 1% to 3% larger.
R1 = resistor("sv_r1", 13 * UNIT, 1, 12)
R2 = resistor("sv_r2", 87 * UNIT, 3, 28)
# 1.0% above the first build's 108 short units: 0.47% for the divider's tap ratio of 12/20 in place
# of 43/72, and the rest to centre the falling threshold between its limits over the mismatch samples
R3 = resistor("sv_r3", 108 * (UNIT_L / 2 + HEADS_L) * 1.0100, 3, 18)
RX = resistor("sv_rx", 48 * UNIT, 2, 24)
RZ = resistor("sv_rz", 36 * UNIT, 2, 18)
# 2% below the first build's 3.0 MOhm, so that the bends fit in its area
DIVIDER = Divider("sv_divider", (8, 11, 1), w=0.5, l=leg(0.98 * 72 * UNIT / 20, 2), pattern=spread({"A": 8, "B": 11, "C": 1}), bends=2)

C_LOOP = CapArray("sv_cap_loop", 9.0, 4, 4)
C_READY = CapArray("sv_cap_ready", 9.0, 1, 1)
C_TIMER = CapArray("sv_cap_timer", 28.0, 2, 5)
C_GUARD = CapArray("sv_cap_guard", 9.0, 4, 4)
C_CLEAR = CapArray("sv_cap_clear", 9.0, 1, 1)
C_HOLD = CapArray("sv_cap_hold", 5.0, 1, 1)
C_DECIDE = CapArray("sv_cap_decide", 3.0, 1, 1)
C_BIAS = CapArray("sv_cap_bias", 9.0, 1, 1)

PARTS = (
    HBT_CORE, HBT_CTAT, HBT_REPLICA,
    MIRROR_PTAT, MIRROR_CTAT, MIRROR_REPLICA, MIRROR_BIAS, MIRROR_LOOP, MIRROR_LOAD, MIRROR_TIMER_N, MIRROR_TIMER_P, DIODE_N,
    PAIR, STAGE, PULLUP, STARVED, SWITCH_LONG, SWITCH_START, SWITCH_TAP,
    R1, R2, R3, RX, RZ, DIVIDER, C_LOOP, C_READY,
    NOR, NAND_LOGIC, INVERTER_LOGIC, OUTPUT, OSC_COMP, COPY, SWITCH_RAMP,
    READER_RAMP, READER_LOCK, INVERTER_LIMN, NOR_LIMP,
    C_TIMER, C_GUARD, C_CLEAR, C_HOLD, C_BIAS, C_DECIDE,
    FAST_HELD, FAST_SOURCE, FAST_SENSE, FAST_SINK, FAST_MIRROR, FAST_CLEAR, NOR3,
)
