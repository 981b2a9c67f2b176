import pytest

from tests.standin import ROOT, studies
from tests.test_timer_benches import ASSERT, CONFIG, OUTPUT, added, run, variant

NOT_RELEASED = (".model hold sw vt=0.5 ron=10k", ".model hold sw vt=0.5 ron=1g")
NO_OUTPUT = (".subckt supervisor vdd vss rst_n", ".subckt supervisor vdd vss")


def output(condition: str) -> tuple[str, str]:
    return OUTPUT, f"Brst rst_n vss v = v(vdd) * ({condition})"


def pulsed(nodes: str, start: str, width: str) -> tuple[str, str]:
    """A 0.1 Ohm switch across the nodes, on for one pulse."""
    return added(f"Spulse {nodes} pulse vss pulsed", f"Vpulse pulse vss pulse(0 1 {start} 1n 1n {width})", ".model pulsed sw vt=0.5 ron=0.1 roff=1e12")


def ripple(config=CONFIG, fripple: str = "1meg") -> str:
    study = studies.Study("standin_timer_ripple", "S3", str(config), "ripple", (("tt", 27),), "", "below 0", at=f"fripple={fripple}")
    return studies.run_once(study, "tt", 27, ROOT)


def flag(config=CONFIG) -> float:
    return studies.figure(run("response", config), "t_flag")


# response

# The stand-in asserts at 1.05 V, 5 ns into the 10 ns edge, and the deck steps under 2 ns there.
def test_response_hand_value():
    assert flag() == pytest.approx(0.005, abs=0.002)


# Asserted at 0.91 V, 9.7 ns into the edge. At 0.89 V and 0.85 V the rail never goes low enough.
@pytest.mark.parametrize("threshold, t_flag", [("0.91", pytest.approx(0.0097, abs=0.002)), ("0.89", 1000), ("0.85", 1000)])
def test_response_assertion_threshold(tmp_path, threshold, t_flag):
    assert flag(variant(tmp_path, (ASSERT, f".model assert sw vt=-{threshold}"))) == t_flag


# A 1 us pulse sets the latch over the assertion switch. The hold ends at 101.01 us, so a pulse at
# 101.1 us is not seen.
@pytest.mark.parametrize("start, t_flag", [("1.05u", 1000), ("100.9u", 1000), ("101.1u", pytest.approx(0.005, abs=0.002))])
def test_response_released_during_the_hold(tmp_path, start, t_flag):
    assert flag(variant(tmp_path, pulsed("one rel", start, "1u"))) == t_flag


# The pulse resets the latch from 0.6 us to 0.7 us, and the charged count sets it again.
@pytest.mark.parametrize("edit", [NOT_RELEASED, pulsed("rel vss", "0.6u", "0.1u")], ids=["not_released", "fall_before_the_step"])
def test_response_not_released_before_the_step(tmp_path, edit):
    assert flag(variant(tmp_path, edit)) == 1000


def test_response_without_output_port_is_void(tmp_path):
    with pytest.raises(RuntimeError, match="Too many parameters"):
        run("response", variant(tmp_path, NO_OUTPUT))


# ripple

# The troughs at 1.15 V stay above the stand-in's 1.05 V.
@pytest.mark.parametrize("fripple", ["100k", "1meg", "10meg"])
def test_ripple_hand_value(fripple):
    assert studies.figure(ripple(fripple=fripple), "false_trips") == 0


# Asserted above the troughs, the stand-in keeps its count, since good stays high, and releases as
# soon as vdd is back above the threshold. At 1 MHz the troughs come at 1.75 us, 2.75 us and so on to
# 20.75 us, and every trough is a time point.
@pytest.mark.parametrize("threshold, trips", [("1.16", 20), ("1.151", 20), ("1.149", 0)])
def test_ripple_threshold_raised(tmp_path, threshold, trips):
    config = variant(tmp_path, (ASSERT, f".model assert sw vt=-{threshold}"))
    assert studies.figure(ripple(config), "false_trips") == trips


# the troughs from 10.75 us on, and a reset by a pulse in the hold at 1.2 V
@pytest.mark.parametrize(
    "edit, trips",
    [(output("v(vdd) > 1.16 || time < 10.25u"), 11), (pulsed("rel vss", "0.6u", "0.1u"), 1)],
    ids=["last_eleven", "during_the_hold"],
)
def test_ripple_trips_counted(tmp_path, edit, trips):
    assert studies.figure(ripple(variant(tmp_path, edit)), "false_trips") == trips


def test_ripple_not_released(tmp_path):
    assert studies.figure(ripple(variant(tmp_path, NOT_RELEASED)), "false_trips") == 1000


def test_ripple_without_output_port_is_void(tmp_path):
    with pytest.raises(RuntimeError, match="Too many parameters"):
        ripple(variant(tmp_path, NO_OUTPUT))
