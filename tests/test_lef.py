import json
from pathlib import Path

import pytest

from crisp_rail.lef import Macro, Pin, Rect, write_lef

CASES = Path(__file__).parent / "cases"


def load(path: Path) -> Macro:
    data = json.loads(path.read_text())
    pins = tuple(
        Pin(pin["name"], pin["direction"], pin["use"], tuple(Rect(*r) for r in pin["rects"])) for pin in data["pins"]
    )
    return Macro(data["name"], data["width"], data["height"], pins, tuple(Rect(*r) for r in data["obstructions"]))


def test_small_case():
    assert write_lef(load(CASES / "lef_small.json")) == (CASES / "lef_small.lef").read_text()


def test_shape_outside_fails():
    pin = Pin("a", "INOUT", "SIGNAL", (Rect("Metal1", 0.0, 0.0, 4.01, 1.0),))
    with pytest.raises(ValueError, match="outside"):
        Macro("m", 4.0, 2.0, (pin,))


@pytest.mark.parametrize(
    "build, words",
    [
        (lambda: Rect("Metal9", 0, 0, 1, 1), "routing layer"),
        (lambda: Rect("Metal1", 1, 0, 1, 1), "empty"),
        (lambda: Pin("a", "SIDEWAYS", "SIGNAL", (Rect("Metal1", 0, 0, 1, 1),)), "direction"),
        (lambda: Pin("a", "INOUT", "CLOCKISH", (Rect("Metal1", 0, 0, 1, 1),)), "use"),
        (lambda: Pin("a", "INOUT", "SIGNAL", ()), "no shape"),
        (lambda: Macro("m", 0.0, 2.0, ()), "no area"),
    ],
)
def test_bad_parts_fail(build, words):
    with pytest.raises(ValueError, match=words):
        build()


def test_repeated_pin_fails():
    pin = Pin("a", "INOUT", "SIGNAL", (Rect("Metal1", 0, 0, 1, 1),))
    with pytest.raises(ValueError, match="repeats"):
        Macro("m", 2.0, 2.0, (pin, pin))


def test_garbled_case_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"name": "x", "width": 1.0, "pins": [')
    with pytest.raises(json.JSONDecodeError):
        load(broken)
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "missing.json")
