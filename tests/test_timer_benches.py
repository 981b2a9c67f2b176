from pathlib import Path

import pytest

from tests import standin
from tests.standin import ROOT, studies

CONFIG = "tests/cases/standin_timer.toml"
OUTPUT = "Brst rst_n vss v = v(vdd) * (v(rel) > 0.5)"
ASSERT = ".model assert sw vt=-1.05"
NEVER = (".model done sw vt=0.9", ".model done sw vt=100")
NO_GOOD = ("Bgood good vss", "Bgood flag vss")
GOOD = "v = v(vdd) * (v(sense) > 0.5)"
WITHOUT_THRESHOLD = [(GOOD, "v = v(vdd)"), (GOOD, "v = v(vdd) * (v(sense) > 0.5) * (time > 1u)")]


def variant(folder: Path, *edits: tuple[str, str]) -> Path:
    return standin.variant(folder, *edits, standin="standin_timer", config=CONFIG)


def added(*lines: str) -> tuple[str, str]:
    return ".ends supervisor", "\n".join(lines) + "\n.ends supervisor"


def run(bench: str, config=CONFIG, tramp: str = "", dips: str = "", tw: str = "") -> str:
    """The run log of one bench at tt and 27 C, failing where signoff did not run it or voided it."""
    settings = []
    if tramp:
        settings.append(f"tramp={tramp}")
    if dips:
        settings.append(f"dips={dips}")
    if tw:
        settings.append(f"tw={tw}")
    at = " ".join(settings)
    study = studies.Study(f"standin_timer_{bench}", "S3", str(config), bench, (("tt", 27),), "", "below 0", at=at)
    return studies.run_once(study, "tt", 27, ROOT)


def figures(log: str, *names: str) -> list[float]:
    return [studies.figure(log, name) for name in names]


# ramp

# On the fall the stand-in's rst_n drops to 0 V within one time step, and the deck reads the crossing
# of 0.3 vdd up to a step late: about 8 mV of vdd on a 1 us ramp, where the deck steps 10 ns, and
# about 1 mV on a 100 us ramp (0.25 us steps) and a 10 ms ramp (2.5 us steps, from 1.08 V).
@pytest.mark.parametrize("tramp, within", [("10m", 3), ("100u", 3), ("1u", 10)])
def test_ramp_hand_values(tmp_path, tramp, within):
    log = run("ramp", tramp=tramp)
    vth, margin_up, held_margin = figures(log, "vth", "margin_up", "held_margin")
    assert vth == pytest.approx(1.0, abs=2e-3)
    # held through the power-up
    assert margin_up == 1000
    # asserted at 1.05 V
    assert held_margin == pytest.approx(50, abs=within)


def test_ramp_fall_starts_released_from_the_initial_condition(tmp_path):
    # The count never sets the latch. Asserted at 1.05 V and read within one 0.25 us step, 3 mV of vdd.
    log = run("ramp", variant(tmp_path, NEVER), "100u")
    assert studies.figure(log, "held_margin") == pytest.approx(50, abs=4)


def test_ramp_release_below_the_threshold_on_power_up(tmp_path):
    config = variant(tmp_path, (OUTPUT, "Brst rst_n vss v = v(vdd) * (v(rel) > 0.5 || v(vdd) < 0.6)"))
    margin_up, held_margin = figures(run("ramp", config, "100u"), "margin_up", "held_margin")
    # Released from 0.3 V, read at the first point above it: within one 3 mV step of the 100 us ramp.
    assert margin_up == pytest.approx(-700, abs=4)
    assert held_margin == pytest.approx(-700, abs=4)


def test_ramp_late_assertion_on_the_fall(tmp_path):
    config = variant(tmp_path, (ASSERT, ".model assert sw vt=-0.95"))
    margin_fall, held_margin = figures(run("ramp", config, "100u"), "margin_fall", "held_margin")
    # asserted at 0.95 V
    assert margin_fall == pytest.approx(-50, abs=5)
    assert held_margin == margin_fall


def test_ramp_fall_not_starting_released(tmp_path):
    config = variant(tmp_path, (".model hold sw vt=0.5 ron=10k", ".model hold sw vt=0.5 ron=1g"))
    margin_fall, held_margin = figures(run("ramp", config, "100u"), "margin_fall", "held_margin")
    assert margin_fall == held_margin == -1000


@pytest.mark.parametrize(
    "edit",
    [("Eready ready vss vdd vss 1", "Eready ready vss vdd vss 0"), ("v = v(vdd) * (v(sense) > 0.5)", "v = 0")],
    ids=["ready", "good"],
)
def test_ramp_power_up_ending_low(tmp_path, edit):
    margin_up, held_margin = figures(run("ramp", variant(tmp_path, edit), "100u"), "margin_up", "held_margin")
    assert margin_up == held_margin == -1000


# A part whose good never falls, or is low where the threshold transient starts, has no threshold to
# hold reset against. The bench used to judge it against 0.3 V (+750 mV) or 1.2 V (-150 mV).
@pytest.mark.parametrize("edit", WITHOUT_THRESHOLD, ids=["never_falling", "low_at_start"])
def test_ramp_without_a_falling_threshold(tmp_path, edit):
    log = run("ramp", variant(tmp_path, edit), "100u")
    assert figures(log, "margin_up", "margin_fall", "held_margin") == [-1000, -1000, -1000]


# The threshold transient's stop watches good through a B-source, where a missing node is a new,
# floating one, so the void run names the operating point rather than the vector.
def test_ramp_without_good_is_void(tmp_path):
    with pytest.raises(RuntimeError, match=r"no such vector as v\(xdut.good\)|operating point could not be simulated"):
        run("ramp", variant(tmp_path, NO_GOOD), "100u")


# delay

# The delay deck steps up to 1.25 us while nothing moves, and the stand-in's count and switches have
# no edges of their own to shorten it, so its delays come out within a few steps.
STEP_US = 5


def test_delay_hand_values(tmp_path):
    log = run("delay", tramp="100u")
    t_release, t_delay, vdd_good = figures(log, "t_release", "t_delay", "vdd_good")
    # good at 87.5 us and 1.05 V
    assert t_release == pytest.approx(1987.5, abs=STEP_US)
    assert t_delay == pytest.approx(2.0, abs=STEP_US * 1e-3)
    # the stand-in's good jumps within one step of 1.4 us (17 mV of vdd), and half of it is read halfway
    assert vdd_good == pytest.approx(1.05, abs=0.01)
    # the first two dips asserted and released 2 ms after good rises again, 2 ms less 0.5 us after vdd is back
    assert figures(log, "dip_asserted1", "dip_asserted2") == [1, 1]
    assert figures(log, "dip_release1", "dip_release2") == [pytest.approx(1999.5, abs=STEP_US)] * 2


# The 2 us dip to 0.9 V asserts as vdd falls through 1.05 V. good rises again at 1.05 V on the way
# back, 0.5 us before vdd is back at 1.2 V, and the release follows 2 ms later.
def test_delay_short_dip_hand_value():
    log = run("delay", tramp="100u")
    assert studies.figure(log, "dip_asserted4") == 1
    assert studies.figure(log, "dip_release4") == pytest.approx(1999.5, abs=STEP_US)
    assert studies.figure(log, "t_release") == pytest.approx(1987.5, abs=STEP_US)


def test_delay_long_dips():
    log = run("delay", tramp="1u", dips="2")
    assert figures(log, "dip_asserted1", "dip_asserted2", "dip_asserted3") == [1, 1, 1]
    assert figures(log, "dip_release1", "dip_release2", "dip_release3") == [pytest.approx(1999.5, abs=STEP_US)] * 3
    assert "dip_release4" not in log


# The 1.1 V dip is above the stand-in's thresholds, so it asserts nothing and is not scored; a
# missing release after it used to read -1000.
def test_delay_dip_above_the_thresholds_not_scored():
    log = run("delay", tramp="100u")
    assert figures(log, "dip_asserted3", "dip_release3") == [0, 1000]
    assert studies.figure(log, "t_release") == pytest.approx(1987.5, abs=STEP_US)


# Asserted below 1.15 V, the same dip is scored. good stays high through it, so the stand-in keeps
# its count and releases as vdd passes 1.15 V again, 0.04 us before vdd is back at 1.2 V.
def test_delay_dip_above_the_thresholds_scored_where_it_asserts(tmp_path):
    log = run("delay", variant(tmp_path, (ASSERT, ".model assert sw vt=-1.15")), "100u")
    assert studies.figure(log, "dip_asserted3") == 1
    assert figures(log, "dip_release3", "t_release") == [pytest.approx(-0.04, abs=0.02)] * 2


def test_delay_power_up_alone():
    log = run("delay", tramp="100u", dips="0")
    t_release, t_delay = figures(log, "t_release", "t_delay")
    assert t_release == pytest.approx(1987.5, abs=STEP_US)
    assert t_delay == pytest.approx(2.0, abs=STEP_US * 1e-3)
    assert "dip_release1" not in log


# A 10 ms power-up starts from the operating point at 0.88 V on the same slope: good at 1.05 V, 1.417 ms
# in, release 2 ms later, 0.75 ms after vdd reaches 1.2 V at 2.667 ms, as from 0 V.
def test_delay_slow_power_up_from_its_operating_point():
    log = run("delay", tramp="10m", dips="0")
    t_release, t_delay, vdd_good = figures(log, "t_release", "t_delay", "vdd_good")
    assert t_release == pytest.approx(750, abs=STEP_US)
    assert t_delay == pytest.approx(2.0, abs=STEP_US * 1e-3)
    assert vdd_good == pytest.approx(1.05, abs=0.01)


def test_delay_release_never_comes(tmp_path):
    log = run("delay", variant(tmp_path, NEVER), "100u")
    assert figures(log, "t_release", "t_delay") == [-1000, -1000]


def test_delay_dip_not_asserting(tmp_path):
    # asserted below 0.8 V
    log = run("delay", variant(tmp_path, (ASSERT, ".model assert sw vt=-0.8")), "100u")
    assert studies.figure(log, "t_release") == -1000


def test_delay_short_dip_not_asserting(tmp_path):
    # asserted below 0.85 V, so neither dip to 0.9 V asserts
    log = run("delay", variant(tmp_path, (ASSERT, ".model assert sw vt=-0.85")), "100u")
    assert figures(log, "dip_asserted1", "dip_asserted2", "dip_asserted4") == [0, 1, 0]
    assert studies.figure(log, "t_release") == -1000


# The assertion sees vdd through 10 us, as a comparator without a fast path would. It asserts on the
# 20 us dip to 0.9 V and misses the 2 us one, which alone reads -1000.
def test_delay_short_dip_missed_by_a_slow_assertion(tmp_path):
    slow = ("Sassert rel vss vss vdd assert", "Sassert rel vss vss slow assert"), added("Rslow vdd slow 10k", "Cslow slow vss 1n")
    log = run("delay", variant(tmp_path, *slow), "100u")
    assert figures(log, "dip_asserted1", "dip_asserted2", "dip_asserted4") == [1, 1, 0]
    assert studies.figure(log, "dip_release1") > 0
    assert studies.figure(log, "t_release") == -1000


def test_delay_count_kept_through_a_dip(tmp_path):
    # The count is cleared only below 0.8 V, so after the dip to 0.9 V the stand-in releases as soon
    # as vdd passes 1.05 V, 0.5 us before vdd is back at 1.2 V.
    edits = ("Sclear x vss one sense", "Sclear x vss vss vdd"), (".model clear sw vt=0.5", ".model clear sw vt=-0.8")
    log = run("delay", variant(tmp_path, *edits), "100u")
    assert figures(log, "dip_release1", "t_release") == [pytest.approx(-0.5, abs=0.5), pytest.approx(-0.5, abs=0.5)]


# Each dip is its own transient from the released point. A pulse on the set switch releases early,
# 5 us after vdd is back from the first dip (23 us) or 3 us after it is back from the second (503 us).
# The pulse comes in the power-up too: at 28 us vdd is still low, at 506 us it releases 418.5 us
# after good rose at 87.5 us.
@pytest.mark.parametrize("start, early, delay", [("28u", 5, 2.0), ("506u", 3, 0.4185)], ids=["first_dip", "second_dip"])
def test_delay_early_release_after_a_dip(tmp_path, start, early, delay):
    config = variant(tmp_path, added("Searly relb vss early vss done", f"Vearly early vss pulse(0 2 {start} 1n 1n 2u)"))
    t_release, t_delay = figures(run("delay", config, "100u"), "t_release", "t_delay")
    assert t_release == pytest.approx(early, abs=0.1)
    assert t_delay == pytest.approx(delay, abs=STEP_US * 1e-3)


def test_delay_without_good_is_void(tmp_path):
    with pytest.raises(RuntimeError, match=r"no such vector as 'v\(xdut.good\)'"):
        run("delay", variant(tmp_path, NO_GOOD), "100u")


# current

def test_current_hand_value(tmp_path):
    # bias and count, 1 uA each
    assert studies.figure(run("current"), "idd") == pytest.approx(2.0, abs=0.01)


# The stand-in releases at 2.0009 ms, so the window closes at 2.0509 ms. Each pulse lasts 2 us, and the
# count's 1 uA stops at release.
@pytest.mark.parametrize(
    "start, pulse, idd",
    [("1m", "3u", 5), ("2.02m", "3u", 4), ("2.06m", "10u", 2)],
    ids=["during_count", "after_release", "past_window"],
)
def test_current_pulse(tmp_path, start, pulse, idd):
    config = variant(tmp_path, added(f"Ipulse vdd vss pulse(0 {pulse} {start} 1n 1n 2u)"))
    assert studies.figure(run("current", config), "idd") == pytest.approx(idd, abs=0.01)


def test_current_pulse_before_11_us_is_not_counted(tmp_path):
    config = variant(tmp_path, added("Ipulse vdd vss pulse(0 10u 10.2u 1n 1n 0.5u)"))
    assert studies.figure(run("current", config), "idd") == pytest.approx(2, abs=0.01)


def test_current_pulse_after_11_us_is_counted(tmp_path):
    # 2 uA and 5.01 pC in 1 us
    config = variant(tmp_path, added("Ipulse vdd vss pulse(0 10u 11.2u 1n 1n 0.5u)"))
    assert studies.figure(run("current", config), "idd") == pytest.approx(7.01, abs=0.01)


def released_at(folder: Path, start: str) -> Path:
    """The stand-in released by a pulse on its set side instead of its count."""
    pulse = added("Spulse relb vss pulse vss pulsed", f"Vpulse pulse vss pulse(0 1 {start} 1n 1n 1u)", ".model pulsed sw vt=0.5 ron=1 roff=1e12")
    return variant(folder, NEVER, pulse)


# The window starts at 11 us, and the count's 1 uA runs until release.
@pytest.mark.parametrize("start, idd", [("10.9u", 1000), ("11.1u", 1.1)], ids=["before_11_us", "after_11_us"])
def test_current_release_near_the_start_of_the_window(tmp_path, start, idd):
    assert studies.figure(run("current", released_at(tmp_path, start)), "idd") == pytest.approx(idd, abs=0.01)


# released by a pulse at 2 ms, so the window needs tw of 2.05 ms
@pytest.mark.parametrize("tw, idd", [("2.0495m", 1000), ("2.0505m", 2)], ids=["past_the_end", "inside"])
def test_current_release_near_the_end_of_the_run(tmp_path, tw, idd):
    log = run("current", released_at(tmp_path, "2m"), tw=tw)
    assert studies.figure(log, "release") == pytest.approx(2e-3, abs=0.1e-6)
    assert studies.figure(log, "idd") == pytest.approx(idd, abs=0.01)


def test_current_release_never_comes(tmp_path):
    assert studies.figure(run("current", variant(tmp_path, NEVER)), "idd") == 1000


def test_current_without_output_port_is_void(tmp_path):
    config = variant(tmp_path, (".subckt supervisor vdd vss rst_n", ".subckt supervisor vdd vss"))
    with pytest.raises(RuntimeError, match="Too many parameters"):
        run("current", config)


# release_fall, on a 1 ms ramp with the rail held 8 ms: the stand-in releases at 2.88 ms and the fall
# starts at 9 ms. Both ramps move 1.2 mV a microsecond, against a 1 us step.

def fall(config=CONFIG) -> str:
    return run("release_fall", config, "1m")


def test_release_fall_hand_value():
    log = fall()
    assert figures(log, "vth", "release") == [pytest.approx(1.0, abs=2e-3), pytest.approx(2.876e-3, abs=2e-6)]
    # asserted at 1.05 V
    assert studies.figure(log, "held_margin") == pytest.approx(50, abs=2)


# Released on the way up while vdd is between two values, and asserted late on the fall, at 0.95 V.
@pytest.mark.parametrize("low, high, least", [(0.9, 0.92, -100), (0.98, 1.0, -50)], ids=["worst_up", "worst_fall"])
def test_release_fall_least_margin(tmp_path, low, high, least):
    window = f"v = v(vdd) * (v(rel) > 0.5 || (time < 9m && v(vdd) > {low} && v(vdd) < {high}))"
    config = variant(tmp_path, (OUTPUT, f"Brst rst_n vss {window}"), (ASSERT, ".model assert sw vt=-0.95"))
    assert studies.figure(fall(config), "held_margin") == pytest.approx(least, abs=2)


def test_release_fall_release_never_comes(tmp_path):
    assert studies.figure(fall(variant(tmp_path, NEVER)), "held_margin") == -1000


def test_release_fall_released_after_the_fall_starts(tmp_path):
    log = fall(released_at(tmp_path, "9.05m"))
    assert studies.figure(log, "release") == pytest.approx(9.05e-3, abs=2e-6)
    assert studies.figure(log, "held_margin") == -1000


# The study used to void its run when good never fell, and took good's first fall after 1 us (1.0 V,
# +50 mV) when good was low at the start.
@pytest.mark.parametrize("edit", WITHOUT_THRESHOLD, ids=["never_falling", "low_at_start"])
def test_release_fall_without_a_falling_threshold(tmp_path, edit):
    assert studies.figure(fall(variant(tmp_path, edit)), "held_margin") == -1000


def test_release_fall_without_good_is_void(tmp_path):
    with pytest.raises(RuntimeError, match=r"no such vector as v\(xdut.good\)"):
        fall(variant(tmp_path, NO_GOOD))
