import re
import tomllib
from pathlib import Path

from crisp_rail.supervisor.parts import PARTS

ROOT = Path(__file__).parents[1]


def instantiated(netlist: str) -> set[str]:
    cells = set()
    for line in netlist.splitlines():
        if line[:1].upper() == "X":
            cells.add(line.split()[-1])
    return cells


def test_configurations_list_every_part():
    names = [part.name for part in PARTS]
    for config in ("signoff/supervisor.toml", "signoff/studies.toml"):
        listed = tomllib.loads((ROOT / config).read_text())["library"]["cells"]
        assert listed == names, config


def test_schematic_uses_only_parts():
    netlist = (ROOT / "netlists" / "supervisor.spice").read_text()
    assert instantiated(netlist) <= {part.name for part in PARTS}
    assert re.search(r"^\.subckt supervisor vdd vss rst_n$", netlist, re.MULTILINE)


def test_no_multiplier_in_schematic():
    netlist = (ROOT / "netlists" / "supervisor.spice").read_text()
    for line in netlist.splitlines():
        if line[:1].upper() == "X":
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_parts_are_distinct():
    names = [part.name for part in PARTS]
    assert len(names) == len(set(names))


def test_study_probes_name_existing_units():
    by_instance = {}
    netlist = (ROOT / "netlists" / "supervisor.spice").read_text()
    for line in netlist.splitlines():
        if line[:1].upper() == "X":
            by_instance[line.split()[0].lower()] = line.split()[-1]
    parts = {part.name: part for part in PARTS}
    for deck in (ROOT / "benches" / "studies").glob("*.sp"):
        for instance, unit in re.findall(r"@\w\.xdut\.(\w+)\.(\w+)\.", deck.read_text()):
            units = {line.split()[0].lower() for line in parts[by_instance[instance]].spice().splitlines() if line.startswith("X")}
            assert unit in units, (deck.name, instance, unit)
