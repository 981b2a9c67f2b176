import importlib.util
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("studies", Path(__file__).parents[1] / "benches" / "studies" / "run.py")
studies = importlib.util.module_from_spec(spec)
sys.modules["studies"] = studies
spec.loader.exec_module(studies)


def test_figure_takes_the_last_value():
    log = "vth_fall = 0.3\nnoise\nvth_fall = 0.998\n"
    assert studies.figure(log, "vth_fall") == pytest.approx(0.998)


@pytest.mark.parametrize("log", ["", "vth_fall =\n", "vth_falls = 1.0\n", "xvth_fall = 1.0\n"])
def test_missing_figure_fails(log):
    with pytest.raises(RuntimeError, match="printed no vth_fall"):
        studies.figure(log, "vth_fall")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        studies.figure("vth_fall = 0.9x\n", "vth_fall")


def test_bounds_just_past_the_limit():
    below = studies.STUDIES["hysteresis_shorted"]
    assert below.judge(19.99) and not below.judge(20.0) and not below.judge(20.01)
    above = studies.Study("s", "R0", "c", "b", (), "f", "above 0.5")
    assert above.judge(0.51) and not above.judge(0.5) and not above.judge(0.49)


def test_every_study_names_an_existing_patch():
    root = Path(__file__).parents[1]
    for study in studies.STUDIES.values():
        if study.patch:
            assert (root / study.patch).read_text().startswith("This is a deliberate test bug")


def test_outside_bound_both_sides():
    study = studies.STUDIES["emitter_ratio_1to1"]
    assert study.judge(0.9499) and study.judge(1.0501)
    assert not study.judge(0.95) and not study.judge(1.0) and not study.judge(1.05)


def test_unknown_bound_fails():
    with pytest.raises(ValueError, match="unknown bound"):
        studies.Study("s", "R0", "c", "b", (), "f", "beside 1").judge(1.0)
