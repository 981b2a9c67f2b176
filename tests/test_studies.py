import dataclasses
import math
import subprocess
import threading
import time

import pytest

from tests.standin import CONFIG, ROOT, studies, variant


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
    for study in studies.STUDIES.values():
        if study.patch:
            assert (ROOT / study.patch).read_text().startswith("This is a deliberate test bug")


def test_outside_bound_both_sides():
    study = studies.STUDIES["emitter_ratio_1to1"]
    assert study.judge(0.9499) and study.judge(1.0501)
    assert not study.judge(0.95) and not study.judge(1.0) and not study.judge(1.05)


def test_settings_are_read_as_written():
    assert studies.STUDIES["release_fall"].settings == {"tramp": "10m"}
    study = studies.Study("s", "R0", "c", "b", (), "f", "below 1", at="tramp=1u dips=0")
    assert study.settings == {"tramp": "1u", "dips": "0"} and study.where == " tramp=1u dips=0"
    assert studies.Study("s", "R0", "c", "b", (), "f", "below 1").settings == {}


@pytest.mark.parametrize("at", ["tramp", "tramp=", "=1u", "tramp=1u tramp=2u"])
def test_unreadable_setting_fails(at):
    with pytest.raises(ValueError, match="cannot read setting"):
        studies.Study("s", "R0", "c", "b", (), "f", "below 1", at=at).settings


def test_unknown_bound_fails():
    with pytest.raises(ValueError, match="unknown bound"):
        studies.Study("s", "R0", "c", "b", (), "f", "beside 1").judge(1.0)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN"])
def test_figure_that_is_not_finite_fails(text):
    with pytest.raises(RuntimeError, match="not a finite number"):
        studies.figure(f"vth_fall = {text}\n", "vth_fall")


@pytest.mark.parametrize("bound", ["below 20", "above 0.5", "outside 0.95 1.05"])
def test_no_bound_meets_a_value_that_is_not_finite(bound):
    study = studies.Study("s", "R0", "c", "b", (), "f", bound)
    for value in (math.nan, math.inf, -math.inf):
        assert not study.judge(value)


# study decks on the stand-in supervisor of tests/cases, through signoff sim

NODES_AT_0V9 = {
    "e2": 1, "c3": 2, "ct": 4, "pd": 5, "qa": 6, "b3": 8, "g3": 9, "vref": 10,
    "vb": 11, "vdiv": 12, "d1": 13, "gp": 14, "ra": 15, "rt": 17, "ready": 19,
}


def study(bench, figure, bound, prefix, config=CONFIG):
    return studies.Study(f"standin_{bench}", "R0", str(config), bench, (("tt", 27),), figure, bound, prefix=prefix)


def run_standin(bench, figure, bound, prefix, config=CONFIG):
    (where, value, detail), = studies.simulate(study(bench, figure, bound, prefix, config), ROOT)
    return value, detail


HEADROOM = ("headroom", "headroom_worst", "below 0.5", "headroom:")
# every branch is a switch on a resistor, so it moves with vdd: 25% at 0.9 V, or 1 - 0.6/0.9 = 33.3%
# for the branch that ends 0.3 V above ground
Q2_LOAD = "XM2a a vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1\nRa a vss 1.2meg"
OFFSET_FIRST = (Q2_LOAD, Q2_LOAD.replace("a vss 1.2meg", "a off 1.2meg")), ("Rc c off 1.2meg", "Rc c vss 1.2meg")
OFFSET_LAST = (
    ("Rc c off 1.2meg", "Rc c vss 1.2meg"),
    ("XM4e e vdd vss vss", "XM4e e vdd last vss"),
    (".ends standin_bias", "Vlast last vss 0.3\n.ends standin_bias"),
)


def branch(detail, name):
    (line,) = [line for line in detail if line.startswith(f"{name} ")]
    return float(line.split()[2])


def test_headroom_against_hand_values():
    value, detail = run_standin(*HEADROOM)
    assert value == pytest.approx(100 / 3, abs=0.5)
    assert branch(detail, "i_sense") == pytest.approx(100 / 3, abs=0.5)
    for name in ("i_q2", "i_q1", "i_q3", "i_tail", "vref"):
        assert branch(detail, name) == pytest.approx(25, abs=0.5)


@pytest.mark.parametrize("edits, worst", [(OFFSET_FIRST, "i_q2"), (OFFSET_LAST, "i_tail")], ids=["first", "last"])
def test_headroom_worst_in_either_order(tmp_path, edits, worst):
    value, detail = run_standin(*HEADROOM, config=variant(tmp_path, *edits))
    assert value == pytest.approx(100 / 3, abs=0.5)
    assert branch(detail, worst) == pytest.approx(100 / 3, abs=0.5)
    assert branch(detail, "i_sense") == pytest.approx(25, abs=0.5)


@pytest.mark.parametrize(
    "edit",
    [("XM2a a vss vdd vdd", "XM2a a vdd vdd vdd"), (Q2_LOAD, Q2_LOAD.replace("a vss 1.2meg", "a vdd 1.2meg"))],
    ids=["switched_off", "no_current"],
)
def test_dead_branch_fails_headroom(tmp_path, edit):
    value, detail = run_standin(*HEADROOM, config=variant(tmp_path, edit))
    assert value == 1000 and branch(detail, "i_q2") == 1000
    assert not study(*HEADROOM).judge(value)


def test_operating_point_against_hand_values():
    # ladder 1 uA, nine branches 1 uA each, the offset branch 0.75 uA, good and rst_n 0.12 uA each,
    # start-up switch 0.1 uA
    value, detail = run_standin("operating_point", "idd", "below 3", "node:")
    assert value == pytest.approx(11.09, rel=0.01)
    levels = dict(line.split() for line in detail[1:])
    for node, tap in NODES_AT_0V9.items():
        assert float(levels[node]) == pytest.approx(0.9 * tap / 20, abs=1e-3), node
    assert float(levels["good"]) < 1e-3 and float(levels["o1"]) == pytest.approx(0.9, abs=1e-3)


def test_missing_node_fails_operating_point(tmp_path):
    config = variant(tmp_path, ("Rl4 o2 ct 60k", "Rl4 o2 cx 60k"), ("Rl5 ct pd 60k", "Rl5 cx pd 60k"))
    with pytest.raises(RuntimeError, match=r"no such vector as v\(xdut.ct\)"):
        run_standin("operating_point", "idd", "below 3", "node:", config=config)


def test_startup_against_hand_values():
    value, detail = run_standin("startup", "good_below_threshold", "below 0.5", "startup:")
    assert value == 0
    rows = {round(float(line.split()[0]), 2): [float(x) for x in line.split()[1:]] for line in detail[1:]}
    assert rows[0.6] == pytest.approx([0.30, 0.36, 0.0, 0.57], abs=1e-3)


def test_early_good_fails_startup(tmp_path):
    config = variant(tmp_path, (".model threshold sw vt=1.025", ".model threshold sw vt=0.875"))
    value, _ = run_standin("startup", "good_below_threshold", "below 0.5", "startup:", config=config)
    assert value == 1


def test_refused_configuration_fails_whatever_is_on_disk(tmp_path):
    refused = study("startup", "good_below_threshold", "below 0.5", "startup:", config="tests/cases/standin_refused.toml")
    old = ROOT / "build" / "studies" / refused.name / "tt_27" / "spec" / "startup" / "tt_temp_27.0" / "run.log"
    old.parent.mkdir(parents=True, exist_ok=True)
    old.write_text("good_below_threshold = 0\n")
    (tmp_path / f"{refused.name}.txt").write_text("old record\n")
    with pytest.raises(RuntimeError, match="did not run"):
        studies.run(refused, tmp_path)
    assert (tmp_path / f"{refused.name}.txt").read_text() == "old record\n"
    assert not old.exists()


def summary_case(tmp_path, code, stdout, log=True):
    study = studies.Study("s", "R0", "c", "threshold", (), "vth_fall", "outside 0.95 1.05")
    if log:
        path = tmp_path / "spec" / "threshold" / "ss_temp_-40.0" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text("vth_fall = 1.2\n")
    done = subprocess.CompletedProcess([], code, stdout, "")
    return lambda: studies.run_log(study, "ss", -40, done, tmp_path)


RAN = "threshold ss temp=-40.0: vth_rise=none, vth_fall=1.2, hysteresis=2.2e-13\n"
MISSED = "row threshold_fall, missed on the schematic: 1.2 V (at least 0.95, at most 1.05) at ss temp=-40.0\n"


@pytest.mark.parametrize("code, stdout", [(0, RAN), (1, RAN + MISSED)], ids=["met", "missed_row"])
def test_run_that_ran_is_read(tmp_path, code, stdout):
    assert summary_case(tmp_path, code, stdout)() == "vth_fall = 1.2\n"


@pytest.mark.parametrize(
    "code, stdout, log",
    [
        (2, "SIGNOFF ERROR: unknown setting spare\n", True),
        (1, RAN, True),
        (1, "threshold ss temp=-40.0: ngspice: Error: no such vector; see run.log\n", True),
        (0, "threshold ss temp=27.0: vth_fall=1.0\n", True),
        (0, RAN + RAN, True),
        (0, RAN, False),
    ],
    ids=["refused", "exit_without_missed_row", "voided", "other_run", "reported_twice", "no_log"],
)
def test_run_that_did_not_run_fails(tmp_path, code, stdout, log):
    with pytest.raises(RuntimeError):
        summary_case(tmp_path, code, stdout, log)()


LEG = ("startup_leg", "start_share", "below 1", "leg:")


def test_startup_leg_against_hand_values():
    # 0.1 uA through the start-up switch against 4 x 1 uA in Q1's branch
    share, detail = run_standin(*LEG)
    assert share == pytest.approx(2.5, rel=0.02)
    core, _ = run_standin("startup_leg", "i_core", "below 40", "leg:")
    assert core == pytest.approx(4000, rel=0.01)
    assert detail[1] == "on_fall ready_rises_at=0 good_rises_at=0 (0 for none)"


def test_startup_leg_reads_good_rising_on_the_fall(tmp_path):
    config = variant(tmp_path, ("Sgood vdd good vdd vss threshold", "Sgood vdd good vss vdd inverted"), (".model threshold sw", ".model inverted sw vt=-1.0 vh=0\n.model threshold sw"))
    _, detail = run_standin(*LEG, config=config)
    rises = float(detail[1].split()[2].split("=")[1])
    assert rises == pytest.approx(1.0, abs=2e-3)


def test_detail_drops_a_label_and_keeps_a_figure_name():
    assert studies.detail("node: vref 0.6", "node:") == "vref 0.6"
    assert studies.detail("release = 0.0031", "release") == "release = 0.0031"
    assert studies.detail("up_end_rst = 1e-9 ", "up_") == "up_end_rst = 1e-9"


# sweeps

FALLS = ("1u", "3u", "10u", "30u", "100u", "150u", "300u", "1m", "3m", "10m")


def test_sweep_is_read_as_written():
    study = studies.STUDIES["fall_time"]
    assert study.swept == ("tramp", FALLS)
    assert study.points[:2] == [("tt", 27, "tramp=1u"), ("tt", 27, "tramp=3u")]
    assert study.points[10] == ("ss", -40, "tramp=1u") and len(study.points) == 20
    assert studies.STUDIES["release_fall"].points == [("tt", 27, "")]


@pytest.mark.parametrize(
    "sweep, at",
    [
        ("tramp", ""), ("tramp=", ""), ("=1u,3u", ""), ("tramp=1u,,3u", ""), ("tramp=1u,", ""), ("tramp=1u,1u", ""),
        ("tramp=1u 3u", ""), ("tramp=1u,3u=4u", ""), ("temp=27,125", ""), ("tramp=1u,3u", "tramp=10m"),
    ],
    ids=["no_values", "empty", "no_name", "empty_value", "trailing_comma", "repeated", "space", "equals", "temp", "also_in_at"],
)
def test_unreadable_sweep_fails(sweep, at):
    study = studies.Study("s", "R0", "c", "b", (("tt", 27),), "f", "below 1", at=at, sweep=sweep)
    with pytest.raises(ValueError, match="cannot read sweep"):
        study.points


def test_at_least_bound_meets_its_limit():
    study = studies.STUDIES["fall_time"]
    assert study.judge(0.0) and study.judge(0.01) and not study.judge(-0.01)
    assert not study.judge(math.nan)
    with pytest.raises(ValueError, match="unknown bound"):
        studies.Study("s", "R0", "c", "b", (), "f", "at least").judge(1.0)


def fake_runs(monkeypatch, values):
    """run_once replaced by a log of held_margin from values, keyed by setting, counting the runs at once."""
    lock = threading.Lock()
    running = [0]
    most = [0]
    calls = []

    def run_once(study, corner, temp, root, setting=""):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            calls.append((corner, temp, setting))
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return f"margin_fall = {values[setting]}\nheld_margin = {values[setting]}\n"

    monkeypatch.setattr(studies, "run_once", run_once)
    return calls, most


def test_sweep_runs_one_per_core_at_most_and_records_each_run(monkeypatch):
    values = {f"tramp={fall}": "5" for fall in FALLS} | {"tramp=150u": "-12.5"}
    calls, most = fake_runs(monkeypatch, values)
    monkeypatch.setattr(studies.os, "cpu_count", lambda: 3)
    study = studies.STUDIES["fall_time"]
    text = studies.record(study, studies.simulate(study, ROOT))
    assert sorted(calls) == sorted(study.points)
    assert most[0] == 3
    lines = text.splitlines()
    assert lines[:3] == [
        "# Generated by benches/studies/run.py fall_time; do not edit.",
        "# Design-review finding C4. Bench ramp of signoff/supervisor.toml, on the schematic.",
        "# Bound: held_margin at least 0.",
    ]
    assert lines[3:6] == ["tt 27 C tramp=1u: held_margin = 5 (met)", "  margin_fall = 5", "tt 27 C tramp=3u: held_margin = 5 (met)"]
    assert "ss -40 C tramp=150u: held_margin = -12.5 (missed)" in lines
    assert lines[-2:] == ["  margin_fall = 5", "study fall_time: missed"]
    assert len(lines) == 3 + 20 * 2 + 1


def test_record_without_a_sweep_is_unchanged(monkeypatch):
    calls, _ = fake_runs(monkeypatch, {"": "8.6"})
    study = studies.STUDIES["release_fall"]
    text = studies.record(study, studies.simulate(study, ROOT))
    assert calls == [("tt", 27, "")]
    assert text.splitlines()[3:] == ["tt 27 C tramp=10m: held_margin = 8.6 (met)", "study release_fall: met"]


def test_swept_run_reads_its_own_log(tmp_path):
    study = studies.STUDIES["fall_time"]
    path = tmp_path / "spec" / "ramp" / "ss_temp_-40.0_tramp_150u" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("held_margin = 3.5\n")
    ran = subprocess.CompletedProcess([], 0, "ramp ss temp=-40.0 tramp=150u: vth=1.0, held_margin=3.5\n", "")
    assert studies.run_log(study, "ss", -40, ran, tmp_path, "tramp=150u") == "held_margin = 3.5\n"
    other = subprocess.CompletedProcess([], 0, "ramp ss temp=-40.0 tramp=300u: vth=1.0, held_margin=3.5\n", "")
    with pytest.raises(RuntimeError, match="voided"):
        studies.run_log(study, "ss", -40, other, tmp_path, "tramp=150u")


# The fall-time study on the stand-in, at tt, 27 C alone. The stand-in asserts at 1.05 V against its
# 1.0 V threshold, read within 10 mV of vdd on every fall.
def test_fall_time_on_the_standin(tmp_path):
    study = dataclasses.replace(studies.STUDIES["fall_time"], name="standin_fall_time", config="tests/cases/standin_timer.toml", runs=(("tt", 27),))
    text = studies.run(study, tmp_path)
    assert (tmp_path / "standin_fall_time.txt").read_text() == text
    results = [line for line in text.splitlines() if line.startswith("tt 27 C ")]
    assert [line.split()[3].rstrip(":") for line in results] == [f"tramp={fall}" for fall in FALLS]
    for line in results:
        assert line.endswith("(met)")
        assert float(line.split()[6]) == pytest.approx(50, abs=10)
    assert text.splitlines()[-1] == "study standin_fall_time: met"


FAST = ("fast_threshold", "drop_g", "above 20", "fast:")
G_SOURCE = "Bg g vss v = v(h) * (v(h) - v(vdd) > 0.05)"


def fast_detail(detail, name):
    (line,) = [line for line in detail if line.startswith(f"{name} ")]
    return float(line.split()[1])


# h sits 1% below vdd on its divider, 12 mV, and g sets 50 mV below h held there, so 62 mV below the
# rail, read on the deck's fall of 0.5 mV/us
def test_fast_threshold_against_hand_values():
    value, detail = run_standin(*FAST)
    assert value == pytest.approx(62, abs=0.6)
    assert fast_detail(detail, "offset_mV") == pytest.approx(12, abs=0.1)
    assert study(*FAST).judge(value)


@pytest.mark.parametrize("drop, met", [(0.0075, False), (0.0085, True)], ids=["below_20_mV", "above_20_mV"])
def test_fast_threshold_just_past_its_bound(tmp_path, drop, met):
    config = variant(tmp_path, (G_SOURCE, G_SOURCE.replace("0.05", str(drop))))
    value, _ = run_standin(*FAST, config=config)
    assert value == pytest.approx(12 + 1000 * drop, abs=0.6)
    assert study(*FAST).judge(value) is met


def test_fast_threshold_never_set_fails(tmp_path):
    config = variant(tmp_path, (G_SOURCE, G_SOURCE.replace("0.05", "0.25")))
    value, _ = run_standin(*FAST, config=config)
    assert value == -1000 and not study(*FAST).judge(value)


# The deck's own source would make a missing h, but a missing g voids the run.
def test_fast_threshold_without_h_and_g_is_void(tmp_path):
    config = variant(tmp_path, ("Rhf vdd h 10meg\nRhl h vss 990meg", "Rhf vdd hx 10meg\nRhl hx vss 990meg"), (G_SOURCE, "Bg gx vss v = 0"))
    with pytest.raises(RuntimeError, match=r"v\(xdut.g\): no such node"):
        run_standin(*FAST, config=config)


# h at half of vdd is no held copy of it, though g still sets
def test_fast_threshold_h_far_from_vdd_fails(tmp_path):
    config = variant(tmp_path, ("Rhf vdd h 10meg\nRhl h vss 990meg", "Rhf vdd h 10meg\nRhl h vss 10meg"))
    value, detail = run_standin(*FAST, config=config)
    assert fast_detail(detail, "offset_mV") == pytest.approx(600, abs=1)
    assert value == -1000
