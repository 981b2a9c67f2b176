import pytest

from tests.standin import log, studies, variant

# the stand-in's good switches on above 1.05 V and off below 1.0 V
MODEL = ".model threshold sw vt=1.025 vh=0.025"


def thresholds(config):
    text = log("threshold", config)
    return studies.figure(text, "vth_fall"), studies.figure(text, "hysteresis")


def test_hand_values():
    vth_fall, hysteresis = thresholds("tests/cases/standin_supervisor.toml")
    assert vth_fall == pytest.approx(1.0, abs=2e-3)
    assert hysteresis == pytest.approx(50, abs=2)


def test_good_high_only_below_the_threshold_reads_the_top(tmp_path):
    # the emitter-ratio fault's shape: not good at 1.2 V, good below 1.0 V, so good already at 0.9 V
    config = variant(tmp_path, ("Sgood vdd good vdd vss threshold", "Sgood vdd good vss vdd threshold"), (MODEL, ".model threshold sw vt=-1.0 vh=0"))
    assert thresholds(config) == (pytest.approx(1.1), pytest.approx(-200, abs=1e-3))


def test_good_that_never_falls_reads_the_bottom(tmp_path):
    config = variant(tmp_path, (MODEL, ".model threshold sw vt=0.15 vh=0.05"))
    assert thresholds(config) == (pytest.approx(0.3), pytest.approx(600, abs=1))


def test_wider_hysteresis(tmp_path):
    config = variant(tmp_path, (MODEL, ".model threshold sw vt=1.04 vh=0.04"))
    assert thresholds(config) == (pytest.approx(1.0, abs=2e-3), pytest.approx(80, abs=2))
