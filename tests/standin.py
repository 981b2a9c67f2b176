"""The study runner, and variants of the stand-in supervisor in tests/cases run through signoff sim."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/standin_supervisor.toml"

spec = importlib.util.spec_from_file_location("studies", ROOT / "benches" / "studies" / "run.py")
studies = importlib.util.module_from_spec(spec)
sys.modules["studies"] = studies
spec.loader.exec_module(studies)


def variant(folder: Path, *edits: tuple[str, str], standin: str = "standin_supervisor", config: str = CONFIG) -> Path:
    """A configuration whose stand-in has each old text, found exactly once, replaced."""
    text = (CASES / f"{standin}.spice").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    netlist = folder / "supervisor.spice"
    netlist.write_text(text)
    copy = folder / "supervisor.toml"
    copy.write_text((ROOT / config).read_text().replace(f'"tests/cases/{standin}.spice"', f'"{netlist}"'))
    return copy


def log(bench: str, config=CONFIG, corner: str = "tt", temp: int = 27) -> str:
    """The run log of one bench, failing where signoff did not run it or voided it."""
    study = studies.Study(f"standin_{bench}", "R0", str(config), bench, ((corner, temp),), "", "below 0")
    return studies.run_once(study, corner, temp, ROOT)
