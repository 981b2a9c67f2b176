"""Field checks shared by the primitives. Each failure names the field, the value and the rule."""

from __future__ import annotations

from .tech import on_grid, tech


def fail(owner: object, field: str, value: object, rule: str) -> None:
    raise ValueError(f"{type(owner).__name__}.{field} = {value!r}: {rule}")


def typed(owner: object, field: str, value: object, kind: type | tuple[type, ...]) -> None:
    kinds = kind if isinstance(kind, tuple) else (kind,)
    if isinstance(value, bool) and bool not in kinds:
        fail(owner, field, value, f"must be {' or '.join(k.__name__ for k in kinds)}")
    if not isinstance(value, kinds):
        fail(owner, field, value, f"must be {' or '.join(k.__name__ for k in kinds)}")


def length(owner: object, field: str, value: object, minimum: float, rule: str) -> None:
    typed(owner, field, value, (int, float))
    if not on_grid(value):
        fail(owner, field, value, f"off the {tech().grid * 1000:g} nm grid")
    if value < minimum - 1e-9:
        fail(owner, field, value, f"below {minimum:g} um ({rule})")


def coordinate(owner: object, field: str, value: object) -> None:
    typed(owner, field, value, (int, float))
    if not on_grid(value):
        fail(owner, field, value, f"off the {tech().grid * 1000:g} nm grid")


def name(owner: object, field: str, value: object) -> None:
    typed(owner, field, value, str)
    if not value or not (value[0].isalpha() and all(c.isalnum() or c == "_" for c in value)):
        fail(owner, field, value, "a cell or net name is a letter followed by letters, digits or _")


def choice(owner: object, field: str, value: object, allowed: tuple[str, ...]) -> None:
    typed(owner, field, value, str)
    if value not in allowed:
        fail(owner, field, value, f"unknown, expected one of {', '.join(allowed)}")
