"""Runs one design-review study with signoff sim and writes its record to doc/studies/NAME.txt.

A study on a planted fault applies its patch to a copy of the project, rebuilds the views there and
simulates the copy. Each run writes to a folder that is emptied first. A run that signoff refused or
voided, or that printed no finite figure, stops the study with an error before anything is recorded;
a figure outside the study's bound is recorded as missed.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Study:
    name: str
    finding: str
    config: str
    bench: str
    runs: tuple[tuple[str, int], ...]
    figure: str
    bound: str
    prefix: str = ""
    patch: str = ""
    at: str = ""
    sweep: str = ""

    @property
    def where(self) -> str:
        return f" {self.at}" if self.at else ""

    @property
    def settings(self) -> dict[str, str]:
        """Each name=value of `at`, as written."""
        settings = {}
        for setting in self.at.split():
            name, equals, value = setting.partition("=")
            if not (name and equals and value) or name in settings:
                raise ValueError(f"study {self.name}: cannot read setting {setting!r} of {self.at!r}")
            settings[name] = value
        return settings

    @property
    def swept(self) -> tuple[str, tuple[str, ...]]:
        """The name and values of `sweep`, written NAME=V1,V2,..., or nothing without one."""
        if not self.sweep:
            return "", ()
        name, equals, listed = self.sweep.partition("=")
        values = tuple(listed.split(","))
        readable = re.fullmatch(r"\w+", name) and equals and all(re.fullmatch(r"[^\s=,]+", value) for value in values)
        if not readable or len(set(values)) < len(values) or name == "temp" or name in self.settings:
            raise ValueError(f"study {self.name}: cannot read sweep {self.sweep!r}")
        return name, values

    @property
    def points(self) -> list[tuple[str, int, str]]:
        """Every run as corner, temp and the swept name=value, which is empty without a sweep."""
        name, values = self.swept
        if not name:
            return [(corner, temp, "") for corner, temp in self.runs]
        return [(corner, temp, f"{name}={value}") for corner, temp in self.runs for value in values]

    def judge(self, value: float) -> bool:
        if not math.isfinite(value):
            return False
        words = self.bound.split()
        if words[:2] == ["at", "least"] and len(words) == 3:
            return value >= float(words[2])
        kind, *limits = words
        if kind == "below":
            return value < float(limits[0])
        if kind == "above":
            return value > float(limits[0])
        if kind == "outside":
            return not float(limits[0]) <= value <= float(limits[1])
        raise ValueError(f"unknown bound {self.bound!r}")


STUDIES = {
    s.name: s
    for s in (
        Study("startup", "R1", "signoff/studies.toml", "startup", (("tt", 27), ("ss", -40)), "good_below_threshold", "below 0.5", prefix="startup:"),
        Study("headroom", "R5", "signoff/studies.toml", "headroom", (("ss", -40),), "headroom_worst", "below 0.5", prefix="headroom:"),
        Study("operating_point", "R5", "signoff/studies.toml", "operating_point", (("tt", 27), ("ss", -40), ("ff", 125)), "idd", "below 3", prefix="node:"),
        Study("hysteresis_shorted", "R3", "signoff/supervisor.toml", "threshold", (("tt", 27), ("ss", -40)), "hysteresis", "below 20", patch="tests/faults/hysteresis_shorted.patch"),
        Study("emitter_ratio_1to1", "R6", "signoff/supervisor.toml", "threshold", (("tt", 27), ("ss", -40)), "vth_fall", "outside 0.95 1.05", patch="tests/faults/emitter_ratio_1to1.patch"),
        Study("startup_leg", "R6", "signoff/studies.toml", "startup_leg", (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)), "start_share", "below 1", prefix="leg:"),
        Study("startup_leg_1to1", "R6", "signoff/studies.toml", "startup_leg", (("tt", 27), ("ss", -40)), "i_core", "below 40", prefix="leg:", patch="tests/faults/emitter_ratio_1to1.patch"),
        Study("release_fall", "S1", "signoff/studies.toml", "release_fall", (("tt", 27),), "held_margin", "above 0", prefix="release", at="tramp=10m"),
        Study("fast_threshold", "F2", "signoff/studies.toml", "fast_threshold", (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)), "drop_g", "above 20", prefix="fast:"),
        Study("fall_time", "C4", "signoff/supervisor.toml", "ramp", (("tt", 27), ("ss", -40)), "held_margin", "at least 0", prefix="margin_", sweep="tramp=1u,3u,10u,30u,100u,150u,300u,1m,3m,10m"),
    )
}


FIGURES = re.compile(r"\w+=[^\s,]+(, \w+=[^\s,]+)*")


def figure(log: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"the run printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise RuntimeError(f"the run printed {name} = {found[-1]}, which is not a finite number")
    return value


def run_log(study: Study, corner: str, temp: int, done: subprocess.CompletedProcess, folder: Path, setting: str = "") -> str:
    """The log of one run, once signoff's exit status and summary show that it ran and was not voided."""
    settings = {"temp": float(temp)}
    written = dict(study.settings)
    if setting:
        name, _, value = setting.partition("=")
        written[name] = value
    for name, value in written.items():
        try:
            settings[name] = float(value)
        except ValueError:
            settings[name] = value
    where = f"{study.bench} {corner} " + " ".join(f"{name}={settings[name]}" for name in sorted(settings))
    printed = f"{done.stdout}{done.stderr}"
    missed = re.search(r"^row \S+, missed ", done.stdout, re.MULTILINE)
    if done.returncode not in (0, 1) or (done.returncode == 1 and not missed):
        raise RuntimeError(f"signoff sim did not run {where} (exit {done.returncode}):\n{printed}")
    summary = [line[len(where) + 2 :] for line in done.stdout.splitlines() if line.startswith(f"{where}: ")]
    if len(summary) != 1 or not FIGURES.fullmatch(summary[0]):
        raise RuntimeError(f"signoff sim voided {where} or did not report it:\n{printed}")
    log = folder / "spec" / study.bench / ("_".join([corner] + [f"{name}_{settings[name]}" for name in sorted(settings)])) / "run.log"
    if not log.is_file():
        raise RuntimeError(f"{where} left no log in {folder}:\n{printed}")
    return log.read_text()


def run_once(study: Study, corner: str, temp: int, root: Path, setting: str = "") -> str:
    folder = root / "build" / "studies" / study.name / "_".join([corner, str(temp)] + ([setting.replace("=", "_")] if setting else []))
    shutil.rmtree(folder, ignore_errors=True)
    command = [
        "signoff", "sim", study.config, study.bench, "--corner", corner, "--at", f"temp={temp}",
        "--schematic", "--samples", "0", "--out", str(folder),
    ]
    for name, value in study.settings.items():
        command += ["--at", f"{name}={value}"]
    if setting:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    return run_log(study, corner, temp, done, folder, setting)


def detail(line: str, prefix: str) -> str:
    """A log line for the record: a label prefix ("node:") is dropped, a figure's name is kept."""
    return line[len(prefix):].strip() if prefix.endswith(":") else line.strip()


def simulate(study: Study, root: Path) -> list[tuple[str, float, list[str]]]:
    """Every run of the study in its own ngspice process, one per core at most at a time, in the order of study.points."""
    points = study.points
    with ThreadPoolExecutor(max_workers=min(len(points), os.cpu_count() or 1)) as pool:
        logs = list(pool.map(lambda point: run_once(study, point[0], point[1], root, point[2]), points))
    results = []
    for (corner, temp, setting), log in zip(points, logs):
        lines = [detail(line, study.prefix) for line in log.splitlines() if study.prefix and line.startswith(study.prefix)]
        swept = f" {setting}" if setting else ""
        results.append((f"{corner} {temp} C{swept}{study.where}", figure(log, study.figure), lines))
    return results


def record(study: Study, results: list[tuple[str, float, list[str]]]) -> str:
    lines = [
        f"# Generated by benches/studies/run.py {study.name}; do not edit.",
        f"# Design-review finding {study.finding}. Bench {study.bench} of {study.config}, on the schematic"
        + (f", with {study.patch} applied to a copy." if study.patch else "."),
        f"# Bound: {study.figure} {study.bound}.",
    ]
    verdicts = []
    for where, value, detail in results:
        met = study.judge(value)
        verdicts.append(met)
        lines.append(f"{where}: {study.figure} = {value:g} ({'met' if met else 'missed'})")
        lines += [f"  {line}" for line in detail]
    lines.append(f"study {study.name}: {'met' if all(verdicts) else 'missed'}")
    return "\n".join(lines) + "\n"


def run(study: Study, records: Path) -> str:
    root = ROOT
    scratch = None
    if study.patch:
        scratch = Path(tempfile.mkdtemp(prefix=f"study_{study.name}_"))
        root = scratch / "project"
        shutil.copytree(ROOT, root, ignore=shutil.ignore_patterns("build", ".git"))
        subprocess.run(["patch", "-p1", "-i", str(ROOT / study.patch)], cwd=root, check=True, capture_output=True)
        subprocess.run(["make", "views"], cwd=root, check=True, capture_output=True)
    try:
        text = record(study, simulate(study, root))
    finally:
        if scratch:
            shutil.rmtree(scratch)
    records.mkdir(parents=True, exist_ok=True)
    (records / f"{study.name}.txt").write_text(text)
    return text


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in STUDIES:
        sys.exit(f"usage: run.py {{{'|'.join(STUDIES)}}}")
    try:
        print(run(STUDIES[sys.argv[1]], ROOT / "doc" / "studies"), end="")
    except (RuntimeError, ValueError) as error:
        sys.exit(f"study {sys.argv[1]} did not run: {error}")
