import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())

MOS_ROW = dict(vdd=1.2, pair_offset="0.3m", switch_roff="1g", inverter_vm=0.48)
MIRROR = dict(vdd=0.9, mirror_rin=4e6, plain_va=1.6, plain_knee=25e-3, cascode_va=4.5, cascode_knee=40e-3)
IUNIT = 100e-9
VIN = IUNIT * MIRROR["mirror_rin"]


# helpers


def run_bench(bench: str, stubs: Path, values: dict, folder: Path) -> tuple[int, dict[str, str], str]:
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert deck.count("\n.end\n") == 1
    params = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    deck = deck.replace("\n.end\n", f"\n{params}\n.include {stubs}\n.end\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    printed = {m[1]: m[2].strip() for m in re.finditer(r"^(\w+) = (.*)$", done.stdout, re.MULTILINE)}
    return done.returncode, printed, done.stdout + done.stderr


def may_fail(bench: str) -> list[str]:
    entry = next(b for b in CONFIG["bench"] if b["name"] == bench)
    return entry.get("may_fail", [])


def unexpected_errors(bench: str, log: str) -> list[str]:
    allowed = may_fail(bench)
    found = []
    for line in log.splitlines():
        if not re.match(r"\s*(error|warning from checkvalid)", line, re.IGNORECASE):
            continue
        measure = re.match(r"\s*error: measure\s+(\w+)", line, re.IGNORECASE)
        if not (measure and measure[1] in allowed):
            found.append(line)
    return found


def passes_rows(bench: str, name: str, value: float) -> bool:
    rows = [row for row in LIMITS["spec"] if row["figure"] == f"{bench}.{name}" and "statistic" not in row]
    assert rows, f"no row judges {bench}.{name}"
    return all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for row in rows)


def clean_run(bench: str, stubs: str, values: dict, folder: Path) -> dict[str, float]:
    code, printed, log = run_bench(bench, CASES / stubs, values, folder)
    assert code == 0, log
    assert not unexpected_errors(bench, log), log
    empty = [name for name, text in printed.items() if not text]
    assert not empty, f"empty figures {empty}\n{log}"
    return {name: float(text) for name, text in printed.items()}


def knee_voltage(va: float, knee: float) -> float:
    # The stand-in's conductance is twice its flat value where exp(-v/knee) * ((va + v - vin)/knee - 1) = 1.
    v = knee
    for _ in range(50):
        v = knee * math.log((va + v - VIN) / knee - 1)
    return v


# mos_row


@pytest.mark.parametrize("vm", [0.48, 0.70])
def test_mos_row_nominal(tmp_path, vm):
    printed = clean_run("mos_row", "mos_row_stubs.sp", {**MOS_ROW, "inverter_vm": vm}, tmp_path)
    assert printed["vm_inverter"] == pytest.approx(vm, abs=2e-3)
    assert printed["offset_pair"] == pytest.approx(0.3, rel=0.01)
    assert printed["leak_switch"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize(
    "bench, stubs, expected",
    [
        ("mos_row", "mos_row_stubs_output_high.sp", dict(vm_inverter=1.2)),
        ("mos_row", "mos_row_stubs_output_low.sp", dict(vm_inverter=0.0)),
        ("mos_row", "mos_row_stubs_stuck_pair.sp", dict(offset_pair=1200.0)),
        ("mirror", "mirror_stubs_flat.sp", dict(rout_n11=0.0, rout_casc1=0.0, headroom_n11=900.0, headroom_casc1=900.0)),
        ("mirror", "mirror_stubs_dead.sp", dict(rout_n11=0.0, rout_casc1=0.0, headroom_n11=900.0, headroom_casc1=900.0)),
        ("mirror", "mirror_stubs_no_knee.sp", dict(headroom_casc1=900.0)),
    ],
    ids=["output_high", "output_low", "stuck_pair", "flat", "dead", "no_knee"],
)
def test_broken_cell_fails_its_row(tmp_path, bench, stubs, expected):
    printed = clean_run(bench, stubs, MOS_ROW if bench == "mos_row" else MIRROR, tmp_path)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-9)
        assert not passes_rows(bench, name, value)


@pytest.mark.xfail(reason="an output stuck at vdd/2 crosses its input at vdd/2, inside the inverter_threshold row", strict=True)
def test_mos_row_flat_inverter_fails_its_row(tmp_path):
    printed = clean_run("mos_row", "mos_row_stubs_output_flat.sp", MOS_ROW, tmp_path)
    assert not passes_rows("mos_row", "vm_inverter", printed["vm_inverter"])


def test_mos_row_fails_without_a_cell(tmp_path):
    code, printed, log = run_bench("mos_row", CASES / "mos_row_stubs_no_inverter.sp", MOS_ROW, tmp_path)
    assert code != 0
    assert "vm_inverter" not in printed


# mirror


def test_mirror_nominal(tmp_path):
    printed = clean_run("mirror", "mirror_stubs.sp", MIRROR, tmp_path)
    for name in ("err_n11", "err_p14", "err_casc1", "err_casc2"):
        assert abs(printed[name]) < 0.01
    assert printed["rout_n11"] == pytest.approx(MIRROR["plain_va"] / IUNIT / 1e6, rel=0.1)
    assert printed["rout_casc1"] == pytest.approx(MIRROR["cascode_va"] / IUNIT / 1e6, rel=0.1)
    assert printed["headroom_n11"] == pytest.approx(1000 * knee_voltage(MIRROR["plain_va"], MIRROR["plain_knee"]), rel=0.1)
    assert printed["headroom_casc1"] == pytest.approx(1000 * knee_voltage(MIRROR["cascode_va"], MIRROR["cascode_knee"]), rel=0.1)


def test_mirror_knee_default_is_per_output(tmp_path):
    # The cascode's knee is missing, the plain mirror's is not, so only the cascode takes the default.
    printed = clean_run("mirror", "mirror_stubs_no_knee.sp", MIRROR, tmp_path)
    assert printed["headroom_n11"] == pytest.approx(1000 * knee_voltage(MIRROR["plain_va"], MIRROR["plain_knee"]), rel=0.1)
    assert passes_rows("mirror", "headroom_n11", printed["headroom_n11"])


def test_mirror_fails_without_a_cell(tmp_path):
    code, printed, log = run_bench("mirror", CASES / "mirror_stubs_no_cascode.sp", MIRROR, tmp_path)
    assert code != 0
    assert "rout_casc1" not in printed
    assert "headroom_casc1" not in printed
