import pytest

from crisp_rail import tech as techmodule
from crisp_rail.tech import on_grid, read_layers, read_rules, tech


def test_kit_layers_and_rules():
    t = tech()
    assert t.layer("Activ") == (1, 0)
    assert t.layer("Metal1.pin") == (8, 2)
    assert t.grid == pytest.approx(0.005)
    assert t.rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_layer_and_rule_fail():
    with pytest.raises(ValueError, match="layer"):
        tech().layer("Metal9")
    with pytest.raises(ValueError, match="rule"):
        tech().rule("nokit_rule")


def test_grid():
    assert on_grid(0.905)
    assert not on_grid(0.902)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        techmodule.kit_root()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(RuntimeError, match="no kit"):
        techmodule.kit_root()


def test_garbled_layer_table_fails(tmp_path):
    empty = tmp_path / "empty.lyp"
    empty.write_text("<layer-properties></layer-properties>")
    with pytest.raises(RuntimeError, match="no layers"):
        read_layers(empty)
    broken = tmp_path / "broken.lyp"
    broken.write_text("<layer-properties><properties>")
    with pytest.raises(Exception):
        read_layers(broken)
    with pytest.raises(FileNotFoundError):
        read_layers(tmp_path / "missing.lyp")


def test_rule_table_without_grid_fails(tmp_path):
    table = tmp_path / "tech.json"
    table.write_text('{"techParams": {"Cnt_a": 0.16}}')
    with pytest.raises(RuntimeError, match="no grid"):
        read_rules(table)
    table.write_text('{"techParams": ')
    with pytest.raises(ValueError):
        read_rules(table)
